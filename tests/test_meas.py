import numpy as np
import pytest

from meas import glitch, patterns, ramp, settle, spectrum, static
from meas.records import MeasurementError, read_record

PERIOD = 2e-9
STEP = 1e-12
FS_VOLT = 0.2
LSB = FS_VOLT / 1023
CLOCK_START = 1e-9

# Code i of a pattern is put on D at clock edge i and reaches the switches three edges later. It is
# written here, not taken from meas.patterns, so a wrong latency in the measurements is caught.
LATENCY = 3


def clock(time):
    phase = np.mod(time - CLOCK_START, PERIOD)
    return np.where((time >= CLOCK_START) & (phase < PERIOD / 2), 1.2, 0.0)


def edge_time(index):
    return CLOCK_START + (index + LATENCY) * PERIOD


def dac_output(time, pattern, tau=62.5e-12, delay=50e-12, second_pole=None, tau_down=None, delay_down=None):
    """Differential output of an ideal DAC through one RC pole (and an optional slow second one);
    falling steps may have their own time constant and delay."""
    v = np.full_like(time, (pattern[0] - 511.5) * LSB)
    for index in range(1, len(pattern)):
        change = (pattern[index] - pattern[index - 1]) * LSB
        if change == 0:
            continue
        lag = delay_down if (delay_down is not None and change < 0) else delay
        x = np.clip(time - edge_time(index) - lag, 0, None)
        pole = tau_down if (tau_down and change < 0) else tau
        response = 1 - np.exp(-x / pole)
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


def quiet_rails(time):
    return {"v_vdda": 1.2 + 0 * time, "v_vssa": 0 * time, "v_vdds": 1.2 + 0 * time, "v_vsss": 0 * time,
            "v_vsw": 0.3 + 0 * time}


def span(pattern):
    return np.arange(0.0, CLOCK_START + (len(pattern) + LATENCY + 1) * PERIOD, STEP)


# settling

def step_record(path, sign=1.0, early_lsb=0.0, doublet=False, **options):
    """early_lsb: one deviation for both steps, or (up, down); doublet: the deviation's second half has
    the opposite sign, so its net area is zero."""
    time = span(patterns.STEP)
    v = sign * dac_output(time, patterns.STEP, **options) + feedthrough(time)
    early = early_lsb if isinstance(early_lsb, tuple) else (early_lsb, early_lsb)
    # the period before each step's edge moves early, as a register passing its input would
    up = patterns.first_index(patterns.STEP, patterns.FULL_SCALE)
    for index, height in zip((up, patterns.first_index(patterns.STEP, 0, up)), early):
        edge = edge_time(index)
        inside = (time >= edge - PERIOD) & (time < edge - 20e-12)
        shape = np.where(time < edge - PERIOD / 2 - 10e-12, 1.0, -1.0) if doublet else 1.0
        v = v + np.where(inside, height * LSB * shape, 0.0)
    outp = 0.5 * FS_VOLT * 1.0 + 0.5 * v
    outn = 0.5 * FS_VOLT * 1.0 - 0.5 * v
    return write_record(path, {"time": time, "v_diff": v, "v_clk": clock(time), "v_outp": outp, "v_outn": outn,
                               **quiet_rails(time)})


def test_rc_step_with_feedthrough_settles_in_0p48_ns(tmp_path):
    figures = settle.measure(step_record(tmp_path / "step.txt"))
    assert figures["settle_ns"] == pytest.approx(0.476, abs=0.01)
    assert figures["ifs_ma"] == pytest.approx(FS_VOLT / 25 * 1e3, rel=1e-3)
    assert figures["start_up_ps"] == pytest.approx(50, abs=2)
    assert figures["pre_edge_lsb"] < 0.05


def test_slow_second_pole_misses_the_settling_limit(tmp_path):
    figures = settle.measure(step_record(tmp_path / "step.txt", second_pole=(0.01, 1e-9)))
    assert figures["settle_ns"] > 2.0


def test_settling_reports_the_slower_direction_in_either_order(tmp_path):
    for tau_up, tau_down in ((100e-12, 50e-12), (50e-12, 100e-12)):
        figures = settle.measure(step_record(tmp_path / "step.txt", tau=tau_up, tau_down=tau_down))
        assert figures["settle_ns"] == pytest.approx(100e-3 * np.log(2046), abs=0.01)
        assert figures["settle_up_ns"] == pytest.approx(tau_up * 1e9 * np.log(2046), abs=0.01)
        assert figures["settle_down_ns"] == pytest.approx(tau_down * 1e9 * np.log(2046), abs=0.01)


def test_settling_counts_from_the_real_departure_not_the_edge(tmp_path):
    figures = settle.measure(step_record(tmp_path / "step.txt", delay=0.4e-9, early_lsb=3.0))
    assert figures["start_up_ps"] == pytest.approx(400, abs=2)
    assert figures["start_down_ps"] == pytest.approx(400, abs=2)
    assert figures["settle_ns"] == pytest.approx(0.476, abs=0.01)
    assert figures["settle_clk_ns"] == pytest.approx(0.876, abs=0.01)
    assert figures["pre_edge_lsb"] == pytest.approx(3.0, abs=0.05)


def test_settling_from_the_clock_edge_is_the_later_direction_in_either_order(tmp_path):
    for delay_up, delay_down in ((0.4e-9, 0.1e-9), (0.1e-9, 0.4e-9)):
        figures = settle.measure(step_record(tmp_path / "step.txt", delay=delay_up, delay_down=delay_down))
        assert figures["settle_clk_up_ns"] == pytest.approx(delay_up * 1e9 + 0.476, abs=0.01)
        assert figures["settle_clk_down_ns"] == pytest.approx(delay_down * 1e9 + 0.476, abs=0.01)
        assert figures["settle_clk_ns"] == pytest.approx(0.876, abs=0.01)
        assert figures["settle_ns"] == pytest.approx(0.476, abs=0.01)


def test_pre_edge_area_of_a_held_deviation(tmp_path):
    figures = settle.measure(step_record(tmp_path / "step.txt", early_lsb=3.0))
    # 3 LSB over the 1.98 ns before the edge
    area = 3.0 * LSB * (PERIOD - 20e-12) * 1e12
    assert figures["pre_edge_up_area_pvs"] == pytest.approx(area, rel=0.01)
    assert figures["pre_edge_down_area_pvs"] == pytest.approx(area, rel=0.01)
    assert figures["pre_edge_area_pvs"] == pytest.approx(area, rel=0.01)


def test_pre_edge_doublet_has_a_peak_and_no_net_area(tmp_path):
    figures = settle.measure(step_record(tmp_path / "step.txt", early_lsb=3.0, doublet=True))
    assert figures["pre_edge_lsb"] == pytest.approx(3.0, abs=0.05)
    assert abs(figures["pre_edge_area_pvs"]) < 0.01 * 3.0 * LSB * PERIOD * 1e12


def test_pre_edge_area_is_the_larger_magnitude_in_either_order(tmp_path):
    area = 4.0 * LSB * (PERIOD - 20e-12) * 1e12
    for early in ((-4.0, 1.0), (1.0, -4.0)):
        figures = settle.measure(step_record(tmp_path / "step.txt", early_lsb=early))
        assert figures["pre_edge_area_pvs"] == pytest.approx(area, rel=0.01)
        assert figures["pre_edge_lsb"] == pytest.approx(4.0, abs=0.05)


def test_reversed_step_polarity_fails(tmp_path):
    with pytest.raises(MeasurementError, match="reversed output polarity"):
        settle.measure(step_record(tmp_path / "step.txt", sign=-1.0))


def test_record_with_no_transition_fails(tmp_path):
    time = span(patterns.STEP)
    flat = np.zeros_like(time) + feedthrough(time)
    path = write_record(tmp_path / "step.txt", {"time": time, "v_diff": flat, "v_clk": clock(time),
                                                 "v_outp": flat, "v_outn": flat})
    with pytest.raises(MeasurementError):
        settle.measure(path)


# glitch
# The records have t_pd near 0.5 ns, clock feedthrough at both clock edges, and pulses just after the
# switching edge and near the end of the 2 ns window, plus one just past it that must not count.

GLITCH_DELAY = 0.48e-9
GLITCH_TAU = 30e-12
T_PD = GLITCH_DELAY + GLITCH_TAU * np.log(2)


def mid_code_edge(pattern=patterns.GLITCH):
    return edge_time(patterns.first_index(pattern, 512, patterns.first_index(pattern, 1023)))


def box(time, start, area, width=100e-12):
    return np.where((time >= start) & (time < start + width), area / width, 0.0)


def triangle(time, start, height, base):
    rise = np.clip((time - start) / (base / 2), 0, None)
    return height * np.clip(np.where(rise <= 1, rise, 2 - rise), 0, None)


def glitch_record(path, pulses=(), pattern=patterns.GLITCH, delay=GLITCH_DELAY, sign=1.0, extra=None):
    time = span(pattern)
    v = sign * dac_output(time, pattern, tau=GLITCH_TAU, delay=delay) + feedthrough(time)
    edge = mid_code_edge(pattern)
    for offset, area in pulses:
        v = v + box(time, edge + offset, area)
    if extra is not None:
        v = v + extra(time, edge)
    return write_record(path, {"time": time, "v_diff": v, "v_clk": clock(time)})


def test_one_lsb_step_with_1pvs_in_the_window_reads_1p00(tmp_path):
    pulses = ((0.05e-9, 0.6e-12), (1.85e-9, 0.4e-12), (2.3e-9, 0.5e-12))
    figures = glitch.measure(glitch_record(tmp_path / "g.txt", pulses))
    assert figures["glitch_pvs"] == pytest.approx(1.00, abs=0.02)
    assert figures["glitch_signed_pvs"] == pytest.approx(1.00, abs=0.02)
    assert figures["t_pd_ns"] == pytest.approx(T_PD * 1e9, abs=0.003)
    assert figures["mid_step_lsb"] == pytest.approx(1.0, abs=0.02)


def test_a_negative_net_area_reads_as_its_magnitude(tmp_path):
    pulses = ((0.05e-9, -0.6e-12), (1.85e-9, -0.4e-12))
    figures = glitch.measure(glitch_record(tmp_path / "g.txt", pulses))
    assert figures["glitch_pvs"] == pytest.approx(1.00, abs=0.02)
    assert figures["glitch_signed_pvs"] == pytest.approx(-1.00, abs=0.02)


def test_clean_step_has_no_glitch_and_the_right_delay(tmp_path):
    figures = glitch.measure(glitch_record(tmp_path / "g.txt"))
    assert figures["glitch_pvs"] < 0.01
    assert figures["t_pd_ns"] == pytest.approx(T_PD * 1e9, abs=0.003)
    assert figures["peak_mv"] < 0.15


def test_peak_and_energy_of_a_triangle(tmp_path):
    bump = lambda time, edge: triangle(time, edge + 0.7e-9, 2e-3, 0.2e-9)
    figures = glitch.measure(glitch_record(tmp_path / "g.txt", extra=bump))
    assert figures["peak_mv"] == pytest.approx(2.0, abs=0.03)
    # 0.5 x 2 mV x 0.2 ns, the triangle's own area
    assert figures["energy_pvs"] == pytest.approx(0.2, abs=0.005)
    assert figures["impulse_ps"] == pytest.approx(200, abs=3)
    assert figures["glitch_pvs"] == pytest.approx(0.2, abs=0.02)


def test_a_low_tail_does_not_stretch_the_impulse_time(tmp_path):
    def bump(time, edge):
        tail = np.where(time >= edge + 0.9e-9, 0.3e-3 * np.exp(-(time - edge - 0.9e-9) / 0.5e-9), 0.0)
        return triangle(time, edge + 0.7e-9, 2e-3, 0.2e-9) + tail

    figures = glitch.measure(glitch_record(tmp_path / "g.txt", extra=bump))
    assert figures["energy_pvs"] == pytest.approx(0.2, abs=0.01)


def test_peak_is_the_larger_of_two_unequal_pulses_in_either_order(tmp_path):
    for first, second in ((2e-3, -3e-3), (-3e-3, 2e-3)):
        bumps = lambda time, edge: (triangle(time, edge + 0.6e-9, first, 0.2e-9)
                                    + triangle(time, edge + 1.2e-9, second, 0.2e-9))
        figures = glitch.measure(glitch_record(tmp_path / "g.txt", extra=bumps))
        assert figures["peak_mv"] == pytest.approx(3.0, abs=0.03)


def mid_code_edges():
    up_index = patterns.first_index(patterns.GLITCH, 512, patterns.first_index(patterns.GLITCH, 1023))
    return edge_time(up_index), edge_time(patterns.first_index(patterns.GLITCH, 511, up_index))


def sigmoid(time, at):
    return 1 / (1 + np.exp(np.clip(-(time - at) / 10e-12, -50, 50)))


def lsb_cell_columns(time, gap_up=0.0, gap_down=0.0, dips_mv=(20.0, 20.0)):
    """The 1 LSB cell, turning off at 511 to 512 and on again at 512 to 511: the side turning on lags
    the side turning off by the given gaps. Its common node dips by the given depths, 100 ps wide."""
    up, down = mid_code_edges()
    on_n = sigmoid(time, up + 0.3e-9 + gap_up) * (1 - sigmoid(time, down + 0.3e-9))
    on_p = (1 - sigmoid(time, up + 0.3e-9)) + sigmoid(time, down + 0.3e-9 + gap_down)
    com = 0.45 - 1e-3 * (triangle(time, up + 0.25e-9, dips_mv[0], 0.1e-9)
                         + triangle(time, down + 0.25e-9, dips_mv[1], 0.1e-9))
    half = 62.5e-6 / 16 / 2
    return {"i_lsb_pa": half * on_p, "i_lsb_pb": half * on_p, "i_lsb_na": half * on_n,
            "i_lsb_nb": half * on_n, "v_com_lsb": com}


def finger_record(path, half_times, time=None):
    """Cell 31's four finger currents as 10 ps sigmoids, half way at the given times after the 511 to
    512 edge and all at 0.3 ns after the 512 to 511 edge, with the 1 LSB cell."""
    time = span(patterns.GLITCH) if time is None else time
    up, down = mid_code_edges()
    columns = {"time": time}
    for name, rising, half in zip(glitch.FINGERS, (True, True, False, False), half_times):
        shape = sigmoid(time, up + half) * (1 - sigmoid(time, down + 0.3e-9))
        columns[name] = 31e-6 * (shape if rising else 1 - shape)
    columns.update(lsb_cell_columns(time))
    return write_record(path, columns)


def test_finger_half_current_times_and_stagger(tmp_path):
    for first, second in ((0.30e-9, 0.33e-9), (0.33e-9, 0.30e-9)):
        fingers = finger_record(tmp_path / "f.txt", (first, second, 0.28e-9, 0.36e-9))
        figures = glitch.measure(glitch_record(tmp_path / "g.txt"), fingers)
        assert figures["i_pa_half_ps"] == pytest.approx(first * 1e12, abs=1)
        assert figures["i_pb_half_ps"] == pytest.approx(second * 1e12, abs=1)
        assert figures["stagger_on_ps"] == pytest.approx((second - first) * 1e12, abs=1)
        assert figures["stagger_off_ps"] == pytest.approx(80, abs=1)


def test_a_finger_that_never_moves_fails(tmp_path):
    fingers = finger_record(tmp_path / "f.txt", (0.3e-9, 5e-9, 0.3e-9, 0.3e-9))
    with pytest.raises(MeasurementError):
        glitch.measure(glitch_record(tmp_path / "g.txt"), fingers)


def test_a_record_one_period_late_fails(tmp_path):
    path = glitch_record(tmp_path / "g.txt", ((0.05e-9 + PERIOD, 5e-12),), delay=GLITCH_DELAY + PERIOD)
    with pytest.raises(MeasurementError, match="reaches the 2 ns window"):
        glitch.measure(path)


def record_of_codes(path, pattern):
    time = span(pattern)
    v = dac_output(time, pattern, tau=GLITCH_TAU, delay=GLITCH_DELAY) + feedthrough(time)
    return write_record(path, {"time": time, "v_diff": v, "v_clk": clock(time)})


def test_a_missing_mid_code_step_fails(tmp_path):
    flat = [511 if code == 512 else code for code in patterns.GLITCH]
    with pytest.raises(MeasurementError, match="511 to 512"):
        glitch.measure(record_of_codes(tmp_path / "g.txt", flat))


def test_a_mid_code_step_the_wrong_way_fails(tmp_path):
    down = [510 if code == 512 else code for code in patterns.GLITCH]
    with pytest.raises(MeasurementError, match="511 to 512"):
        glitch.measure(record_of_codes(tmp_path / "g.txt", down))


def test_reversed_output_polarity_fails(tmp_path):
    with pytest.raises(MeasurementError, match="reversed output polarity"):
        glitch.measure(glitch_record(tmp_path / "g.txt", sign=-1.0))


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


def test_sine_record_with_reversed_polarity_fails(tmp_path):
    time = span(patterns.SINE)
    v = -dac_output(time, patterns.SINE, tau=40e-12) + feedthrough(time)
    path = write_record(tmp_path / "sine.txt", {"time": time, "v_diff": v, "v_clk": clock(time),
                                                "i_vdda": -3.5e-3 + 0 * time,
                                                "i_vdds": -1e-3 + 0 * time, **quiet_rails(time)})
    with pytest.raises(MeasurementError, match="does not follow the codes"):
        spectrum.measure(path, 1.2)


def test_sine_record_through_the_bench_schedule(tmp_path):
    time = span(patterns.SINE)
    v = dac_output(time, patterns.SINE, tau=40e-12) + feedthrough(time)
    rails = quiet_rails(time)
    rails["v_vdds"] = 1.2 + 0.01 * np.sin(2 * np.pi * 500e6 * time)
    path = write_record(tmp_path / "sine.txt", {"time": time, "v_diff": v, "v_clk": clock(time),
                                                "i_vdda": -3.5e-3 + 0 * time, "i_vdds": -1e-3 + 0 * time,
                                                **rails})
    figures, _, _ = spectrum.measure(path, 1.2)
    assert figures["sfdr_tran_dbc"] > 65
    assert figures["pa_mw"] == pytest.approx(5.4, rel=1e-6)
    assert figures["vdds_pp_mv"] == pytest.approx(20, rel=1e-3)
    assert figures["vdds_vsss_pp_mv"] == pytest.approx(20, rel=1e-3)
    assert figures["vdda_pp_mv"] == 0
    assert "fs_drift_pct" not in figures
    assert figures["fundamental_mv"] == pytest.approx(100, rel=0.03)


# ramp

def test_ramp_error_is_the_largest_magnitude_in_either_order(tmp_path):
    time = span(patterns.RAMP)
    low, high = patterns.RAMP_CODES[20], patterns.RAMP_CODES[40]
    for bumps in ({low: 0.3, high: -0.6}, {low: -0.6, high: 0.3}):
        codes = [c + bumps.get(c, 0.0) for c in patterns.RAMP]
        v = dac_output(time, codes) + feedthrough(time)
        path = write_record(tmp_path / "ramp.txt", {"time": time, "v_diff": v, "v_clk": clock(time)})
        assert ramp.measure(path)["err_lsb"] == pytest.approx(0.6, abs=0.01)


def test_ramp_with_reversed_polarity_fails(tmp_path):
    time = span(patterns.RAMP)
    v = -dac_output(time, patterns.RAMP) + feedthrough(time)
    path = write_record(tmp_path / "ramp.txt", {"time": time, "v_diff": v, "v_clk": clock(time)})
    with pytest.raises(MeasurementError, match="reversed output polarity"):
        ramp.measure(path)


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
                                                "i_vdda": -3.5e-3 + 0 * time,
                                                "i_vdds": -1e-3 + 0 * time, **quiet_rails(time)})
    png = tmp_path / "spectrum.png"
    assert plots.main(["spectrum", path, str(png)]) == 0
    assert png.read_bytes()[:4] == b"\x89PNG"


def test_spectrum_plot_of_a_missing_record_fails(tmp_path):
    from meas import plots

    assert plots.main(["spectrum", str(tmp_path / "absent.txt"), str(tmp_path / "x.png")]) == 1


def test_glitch_plot_is_written(tmp_path):
    from meas import plots

    path = glitch_record(tmp_path / "g.txt", ((0.3e-9, 0.5e-12),))
    png = tmp_path / "glitch.png"
    assert plots.main(["glitch", path, str(png)]) == 0
    assert png.read_bytes()[:4] == b"\x89PNG"


def test_spectrum_plot_reads_the_model_samples_beside_the_record(tmp_path, capsys):
    from meas import plots

    time = span(patterns.SINE)
    v = dac_output(time, patterns.SINE, tau=40e-12)
    path = write_record(tmp_path / "sine.txt", {"time": time, "v_diff": v, "v_clk": clock(time),
                                                "i_vdda": -3.5e-3 + 0 * time,
                                                "i_vdds": -1e-3 + 0 * time, **quiet_rails(time)})
    # the ideal codes as a zero-order hold at 32 points a period
    held = np.repeat([code - 511.5 for code in patterns.SINE_CODES], spectrum.POINTS_PER_PERIOD)
    np.savetxt(tmp_path / "model_samples.txt", held)
    assert plots.main(["spectrum", path, str(tmp_path / "spectrum.png")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sfdr_model_dbc"]) == pytest.approx(71.8, abs=0.05)
    np.savetxt(tmp_path / "model_samples.txt", held[:-1])
    assert plots.main(["spectrum", path, str(tmp_path / "spectrum.png")]) == 1


def test_linearity_plot_reads_a_model_run_folder(tmp_path, capsys):
    from meas import plots
    from model import run_model

    unit = 3.90625e-6
    # unary cell 0 one LSB high: INL reaches 15/16 LSB at codes 16 to 31, DNL 1 LSB at code 16
    currents = [17 * unit] + [16 * unit] * 62 + [w * unit for w in (1, 2, 4, 8)]
    tables = {table: [0.0] * 5 for table in run_model.FLIP_TABLES}
    scalars = {name: 1.0 for name in run_model.SCALARS}
    run_model.write_parameters(str(tmp_path / "model_parameters.txt"), run_model.flatten(currents, tables, scalars))
    draws = [static.code_levels(currents) / run_model.ATTOAMPERE, np.arange(1024) * unit / run_model.ATTOAMPERE]
    np.savetxt(tmp_path / "model_levels.txt", draws)
    assert plots.main(["linearity", str(tmp_path), str(tmp_path / "linearity.png")]) == 0
    out = capsys.readouterr().out
    assert "lin_yield_pct = 50" in out
    assert "dnl_lsb = 0.99" in out
    (tmp_path / "model_levels.txt").unlink()
    assert plots.main(["linearity", str(tmp_path), str(tmp_path / "linearity.png")]) == 1


def two_edge_fingers(path, gap_up, gap_down, lsb_gaps=(0.0, 0.0), lsb_dips_mv=(20.0, 20.0), back=True):
    """Cell 31 turning on at 511 to 512 and off again at 512 to 511 (unless back is False); the side
    turning on lags the side turning off by the given gap, so the summed current dips half way."""
    time = span(patterns.GLITCH)
    up, down = mid_code_edges()
    on_p = sigmoid(time, up + 0.3e-9 + gap_up) * ((1 - sigmoid(time, down + 0.3e-9)) if back else 1)
    on_n = (1 - sigmoid(time, up + 0.3e-9)) + (sigmoid(time, down + 0.3e-9 + gap_down) if back else 0)
    columns = {"time": time, "i_pa": 31e-6 * on_p, "i_pb": 31e-6 * on_p, "i_na": 31e-6 * on_n,
               "i_nb": 31e-6 * on_n}
    columns.update(lsb_cell_columns(time, *lsb_gaps, dips_mv=lsb_dips_mv))
    return write_record(path, columns)


def test_least_cell_current_is_the_deeper_dip_in_either_order(tmp_path):
    # a 100 ps gap leaves 2 x 1 / (1 + e^5) = 1.34 % half way, a 40 ps gap 2 / (1 + e^2) = 23.8 %
    for gaps in ((100e-12, 40e-12), (40e-12, 100e-12)):
        fingers = two_edge_fingers(tmp_path / "f.txt", *gaps)
        figures = glitch.measure(glitch_record(tmp_path / "g.txt"), fingers)
        assert figures["cell_current_min_pct"] == pytest.approx(1.34, abs=0.02)


def test_overlapping_fingers_keep_the_cell_current(tmp_path):
    fingers = two_edge_fingers(tmp_path / "f.txt", 0.0, 0.0)
    figures = glitch.measure(glitch_record(tmp_path / "g.txt"), fingers)
    assert figures["cell_current_min_pct"] == pytest.approx(100, abs=0.5)


def test_least_lsb_cell_current_is_the_deeper_dip_in_either_order(tmp_path):
    for gaps in ((100e-12, 40e-12), (40e-12, 100e-12)):
        fingers = two_edge_fingers(tmp_path / "f.txt", 0.0, 0.0, lsb_gaps=gaps)
        figures = glitch.measure(glitch_record(tmp_path / "g.txt"), fingers)
        assert figures["lsb_cell_current_min_pct"] == pytest.approx(1.34, abs=0.02)
        assert figures["cell_current_min_pct"] == pytest.approx(100, abs=0.5)


def test_a_cell_that_does_not_switch_back_fails(tmp_path):
    fingers = two_edge_fingers(tmp_path / "f.txt", 40e-12, 40e-12, back=False)
    with pytest.raises(MeasurementError, match="does not switch"):
        glitch.measure(glitch_record(tmp_path / "g.txt"), fingers)


def test_a_cell_switching_late_fails(tmp_path):
    # the 1 LSB cell's transitions moved late, to 1.9 ns and 2.3 ns after their edges
    for delay in (0.8 * PERIOD, PERIOD):
        path = two_edge_fingers(tmp_path / "f.txt", 0.0, 0.0)
        columns = read_record(path, [*glitch.FINGERS, *glitch.LSB_FINGERS, "v_com_lsb"])
        time = columns["time"]
        for name in glitch.LSB_FINGERS:
            columns[name] = np.interp(time - delay, time, columns[name])
        fingers = write_record(tmp_path / "late.txt", columns)
        with pytest.raises(MeasurementError, match="does not switch|has not finished"):
            glitch.measure(glitch_record(tmp_path / "g.txt"), fingers)


def test_lsb_common_node_dip_is_the_deeper_in_either_order(tmp_path):
    for dips in ((30.0, 50.0), (50.0, 30.0)):
        fingers = two_edge_fingers(tmp_path / "f.txt", 0.0, 0.0, lsb_dips_mv=dips)
        figures = glitch.measure(glitch_record(tmp_path / "g.txt"), fingers)
        assert figures["lsb_com_dip_mv"] == pytest.approx(50.0, abs=0.5)


def test_common_node_dip_is_the_deeper_in_either_order(tmp_path):
    up, down = mid_code_edges()
    for dips in ((0.03, 0.18), (0.18, 0.03)):
        path = glitch_record(tmp_path / "g.txt")
        columns = read_record(path, ["v_diff", "v_clk"])
        time = columns["time"]
        columns["v_com"] = 0.45 - triangle(time, up + 0.25e-9, dips[0], 0.1e-9) \
            - triangle(time, down + 0.25e-9, dips[1], 0.1e-9)
        figures = glitch.measure(write_record(tmp_path / "c.txt", columns))
        assert figures["com_dip_mv"] == pytest.approx(180, abs=1)


def test_glitch_record_prints_the_supply_ripple(tmp_path):
    time = span(patterns.GLITCH)
    bounce = 0.006 * np.sin(2 * np.pi * 1e9 * time)
    path = glitch_record(tmp_path / "g.txt")
    columns = read_record(path, ["v_diff", "v_clk"])
    columns.update({"v_vdda": 1.2 + 0 * time, "v_vssa": 0 * time, "v_vdds": 1.2 + bounce, "v_vsss": 0 * time,
                    "v_vsw": 0.3 + 0 * time})
    figures = glitch.measure(write_record(tmp_path / "r.txt", columns))
    assert figures["vdds_pp_mv"] == pytest.approx(12, abs=0.05)
    assert figures["vdda_vsss_pp_mv"] == 0


def test_full_scale_drift_over_the_sine_record(tmp_path):
    # FSADJ rises 0.6 mV across the record with a fast ripple that each period's mean removes
    time = span(patterns.SINE)
    v = dac_output(time, patterns.SINE, tau=40e-12)
    slope = 0.6e-3 / (patterns.SINE_POINTS * PERIOD)
    fsadj = 0.6 + slope * time + 5e-3 * np.sin(2 * np.pi * 1e9 * time)
    path = write_record(tmp_path / "sine.txt", {"time": time, "v_diff": v, "v_clk": clock(time),
                                                "i_vdda": -3.5e-3 + 0 * time, "i_vdds": -1e-3 + 0 * time,
                                                "v_fsadj": fsadj, **quiet_rails(time)})
    figures, _, _ = spectrum.measure(path, 1.2)
    assert figures["fs_drift_pct"] == pytest.approx(0.1 * 127 / 128, rel=0.02)


def test_sine_record_without_the_vdds_current_fails(tmp_path):
    time = span(patterns.SINE)
    v = dac_output(time, patterns.SINE, tau=40e-12)
    path = write_record(tmp_path / "sine.txt", {"time": time, "v_diff": v, "v_clk": clock(time),
                                                "i_vdda": -3.5e-3 + 0 * time, **quiet_rails(time)})
    with pytest.raises(MeasurementError, match="i_vdds"):
        spectrum.measure(path, 1.2)
