import numpy as np
import pytest

from meas import glitch, patterns, ramp, settle, spectrum
from meas.records import MeasurementError, read_record

PERIOD = 2e-9
STEP = 1e-12
FS_VOLT = 0.2
LSB = FS_VOLT / 1023
CLOCK_START = 1e-9


def clock(time):
    phase = np.mod(time - CLOCK_START, PERIOD)
    return np.where((time >= CLOCK_START) & (phase < PERIOD / 2), 1.2, 0.0)


def edge_time(index):
    return CLOCK_START + patterns.switch_edge(index) * PERIOD


def dac_output(time, pattern, tau=62.5e-12, delay=50e-12, second_pole=None):
    """Differential output of an ideal DAC through one RC pole (and an optional slow second one)."""
    v = np.full_like(time, (pattern[0] - 511.5) * LSB)
    for index in range(1, len(pattern)):
        change = (pattern[index] - pattern[index - 1]) * LSB
        if change == 0:
            continue
        x = np.clip(time - edge_time(index) - delay, 0, None)
        response = 1 - np.exp(-x / tau)
        if second_pole:
            weight, tau_slow = second_pole
            response = (1 - weight) * response + weight * (1 - np.exp(-x / tau_slow))
        v += change * response
    return v


def feedthrough(time):
    """A spike at every clock edge, 1 ns apart, the same in every code."""
    phase = np.mod(time - CLOCK_START, PERIOD / 2)
    return 3e-3 * (phase / 20e-12) * np.exp(1 - phase / 20e-12) * (time >= CLOCK_START)


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    return str(path)


def span(pattern):
    return np.arange(0.0, CLOCK_START + (len(pattern) + patterns.LATENCY + 1) * PERIOD, STEP)


# settling

def step_record(path, **options):
    time = span(patterns.STEP)
    v = dac_output(time, patterns.STEP, **options) + feedthrough(time)
    outp = 0.5 * FS_VOLT * 1.0 + 0.5 * v
    outn = 0.5 * FS_VOLT * 1.0 - 0.5 * v
    return write_record(path, {"time": time, "v_diff": v, "v_clk": clock(time), "v_outp": outp, "v_outn": outn})


def test_rc_step_with_feedthrough_settles_in_0p48_ns(tmp_path):
    figures = settle.measure(step_record(tmp_path / "step.txt"))
    assert figures["settle_ns"] == pytest.approx(0.476, abs=0.01)
    assert figures["ifs_ma"] == pytest.approx(FS_VOLT / 25 * 1e3, rel=1e-3)


def test_slow_second_pole_misses_the_settling_limit(tmp_path):
    figures = settle.measure(step_record(tmp_path / "step.txt", second_pole=(0.01, 1e-9)))
    assert figures["settle_ns"] > 2.0


def test_settling_reports_the_slower_direction_in_either_order():
    time = np.arange(0, 16e-9, STEP)
    edge = 5e-9
    for tau_first, tau_second in ((100e-12, 50e-12), (50e-12, 100e-12)):
        fast_up = 1023 * LSB * (1 - np.exp(-np.clip(time - edge, 0, None) / tau_first))
        start, end, _ = settle.settling(time, fast_up, edge, PERIOD)
        first = end - start
        fast_up = 1023 * LSB * (1 - np.exp(-np.clip(time - edge, 0, None) / tau_second))
        start, end, _ = settle.settling(time, fast_up, edge, PERIOD)
        second = end - start
        assert max(first, second) == pytest.approx(100e-12 * np.log(2046), rel=0.02)


def test_record_with_no_transition_fails(tmp_path):
    time = span(patterns.STEP)
    flat = np.zeros_like(time) + feedthrough(time)
    path = write_record(tmp_path / "step.txt", {"time": time, "v_diff": flat, "v_clk": clock(time),
                                                 "v_outp": flat, "v_outn": flat})
    with pytest.raises(MeasurementError):
        settle.measure(path)


# glitch

def glitch_record(path, pulse_area=0.0, pulse_at=None):
    time = span(patterns.GLITCH)
    v = dac_output(time, patterns.GLITCH, tau=30e-12)
    if pulse_area:
        width = 100e-12
        box = (time >= pulse_at) & (time < pulse_at + width)
        v = v + np.where(box, pulse_area / width, 0.0)
    return write_record(path, {"time": time, "v_diff": v, "v_clk": clock(time)})


def test_one_lsb_step_with_a_1pvs_pulse_reads_1p00(tmp_path):
    mid = patterns.first_index(patterns.GLITCH, 512, patterns.first_index(patterns.GLITCH, 1023))
    figures = glitch.measure(glitch_record(tmp_path / "g.txt", 1e-12, edge_time(mid) + 0.3e-9))
    assert figures["glitch_pvs"] == pytest.approx(1.00, abs=0.02)
    assert figures["mid_step_lsb"] == pytest.approx(1.0, abs=0.02)


def test_glitch_sign_follows_the_pulse(tmp_path):
    mid = patterns.first_index(patterns.GLITCH, 512, patterns.first_index(patterns.GLITCH, 1023))
    plus = glitch.measure(glitch_record(tmp_path / "p.txt", 0.5e-12, edge_time(mid) + 0.3e-9))
    minus = glitch.measure(glitch_record(tmp_path / "m.txt", -0.5e-12, edge_time(mid) + 0.3e-9))
    assert plus["glitch_signed_pvs"] == pytest.approx(0.5, abs=0.02)
    assert minus["glitch_signed_pvs"] == pytest.approx(-0.5, abs=0.02)


def test_clean_step_has_no_glitch_and_the_right_delay(tmp_path):
    figures = glitch.measure(glitch_record(tmp_path / "g.txt"))
    assert figures["glitch_pvs"] < 0.02
    assert figures["t_pd_ns"] == pytest.approx(0.05 + 30e-3 * np.log(2), abs=0.003)


def test_glitch_record_without_a_full_scale_step_fails(tmp_path):
    time = span(patterns.GLITCH)
    path = write_record(tmp_path / "g.txt", {"time": time, "v_diff": 0 * time, "v_clk": clock(time)})
    with pytest.raises(MeasurementError):
        glitch.measure(path)


# spectrum

def test_ideal_codes_as_zero_order_hold_give_71p8_dbc():
    held = np.repeat(np.array(patterns.SINE_CODES, dtype=float), spectrum.POINTS_PER_PERIOD)
    sfdr, spur = spectrum.sfdr_dbc(held, spectrum.POINTS_PER_PERIOD * 500e6, patterns.SINE_CYCLES)
    assert sfdr == pytest.approx(71.77, abs=0.05)
    assert spur == 27


def test_ideal_codes_as_bare_samples_give_70p0_dbc():
    sfdr, _ = spectrum.sfdr_dbc(np.array(patterns.SINE_CODES, dtype=float), 500e6, patterns.SINE_CYCLES)
    assert sfdr == pytest.approx(69.98, abs=0.05)


def test_dc_offset_is_not_a_spur():
    held = np.repeat(np.array(patterns.SINE_CODES, dtype=float), spectrum.POINTS_PER_PERIOD) + 5000.0
    sfdr, _ = spectrum.sfdr_dbc(held, spectrum.POINTS_PER_PERIOD * 500e6, patterns.SINE_CYCLES)
    assert sfdr == pytest.approx(71.77, abs=0.05)


def test_second_harmonic_sets_the_sfdr():
    n = np.arange(128 * 32)
    tone = np.sin(2 * np.pi * 13 * n / 4096) + 0.01 * np.sin(2 * np.pi * 26 * n / 4096)
    sfdr, spur = spectrum.sfdr_dbc(tone, 16e9, 13)
    assert sfdr == pytest.approx(40.0, abs=0.01)
    assert spur == 26


def test_sine_record_through_the_bench_schedule(tmp_path):
    time = span(patterns.SINE)
    v = dac_output(time, patterns.SINE, tau=40e-12) + feedthrough(time)
    current = -3.5e-3 + 0 * time
    path = write_record(tmp_path / "sine.txt", {"time": time, "v_diff": v, "v_clk": clock(time),
                                                "i_vdda": current})
    figures, _, _ = spectrum.measure(path, 1.2)
    assert figures["sfdr_tran_dbc"] > 65
    assert figures["pa_mw"] == pytest.approx(4.2, rel=1e-6)
    assert figures["fundamental_mv"] == pytest.approx(100, rel=0.03)


# ramp

def test_ramp_error_picks_the_worst_sign_in_either_order():
    codes = [0, 512, 700, 1023]
    for bump in ((0.3, -0.6), (-0.6, 0.3)):
        levels = [0.0, (512 + bump[0]) * LSB, (700 + bump[1]) * LSB, 1023 * LSB]
        error, _ = ramp.ramp_error_lsb(codes, levels)
        assert np.max(np.abs(error)) == pytest.approx(0.6, abs=1e-6)


def test_ramp_through_the_bench_schedule(tmp_path):
    time = span(patterns.RAMP)
    v = dac_output(time, patterns.RAMP) + feedthrough(time)
    path = write_record(tmp_path / "ramp.txt", {"time": time, "v_diff": v, "v_clk": clock(time)})
    figures = ramp.measure(path)
    assert figures["err_lsb"] < 0.02
    assert figures["lsb_uv"] == pytest.approx(LSB * 1e6, rel=1e-3)


def test_ramp_with_a_gain_error_in_the_binary_cells_is_read(tmp_path):
    time = span(patterns.RAMP)
    def binary_low(code):
        return code - 0.45 * (code % 16) / 15

    v = dac_output(time, [binary_low(c) for c in patterns.RAMP]) + feedthrough(time)
    path = write_record(tmp_path / "ramp.txt", {"time": time, "v_diff": v, "v_clk": clock(time)})
    gain = binary_low(1023) / 1023
    expected = max(abs(binary_low(c) / gain - c) for c in patterns.RAMP_CODES)
    assert expected > 0.3
    assert ramp.measure(path)["err_lsb"] == pytest.approx(expected, abs=0.01)


# records

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_record(str(tmp_path / "absent.txt"), ["v_diff"])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    rows = "\n".join(f"{k}e-12 {k * 0.1} 0.0" for k in range(20))
    path.write_text("time v_diff v_clk\n" + rows + "\n3e-11 nan-ish 0\n")
    with pytest.raises(MeasurementError):
        read_record(str(path), ["v_diff", "v_clk"])


def test_record_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v_diff\n" + "\n".join(f"{k}e-12 0.0" for k in range(20)) + "\n")
    with pytest.raises(MeasurementError):
        read_record(str(path), ["v_diff", "v_clk"])


def test_truncated_line_fails(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text("time v_diff v_clk\n" + "\n".join(f"{k}e-12 0.0 0.0" for k in range(20)) + "\n1e-10 0.0\n")
    with pytest.raises(MeasurementError):
        read_record(str(path), ["v_diff", "v_clk"])


def test_spectrum_plot_is_written(tmp_path):
    from meas import plots

    time = span(patterns.SINE)
    v = dac_output(time, patterns.SINE, tau=40e-12)
    path = write_record(tmp_path / "sine.txt", {"time": time, "v_diff": v, "v_clk": clock(time),
                                                "i_vdda": -3.5e-3 + 0 * time})
    png = tmp_path / "spectrum.png"
    assert plots.main(["spectrum", path, str(png)]) == 0
    assert png.read_bytes()[:4] == b"\x89PNG"


def test_spectrum_plot_of_a_missing_record_fails(tmp_path):
    from meas import plots

    assert plots.main(["spectrum", str(tmp_path / "absent.txt"), str(tmp_path / "x.png")]) == 1


def test_glitch_plot_is_written(tmp_path):
    from meas import plots

    mid = patterns.first_index(patterns.GLITCH, 512, patterns.first_index(patterns.GLITCH, 1023))
    path = glitch_record(tmp_path / "g.txt", 0.5e-12, edge_time(mid) + 0.3e-9)
    png = tmp_path / "glitch.png"
    assert plots.main(["glitch", path, str(png)]) == 0
    assert png.read_bytes()[:4] == b"\x89PNG"
