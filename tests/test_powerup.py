import numpy as np
import pytest

from meas import powerup
from meas.records import MeasurementError

PERIOD = 2e-9
STEP = 5e-12
FS_VOLT = 3.996e-3 * 25.0
LSB = 2 * FS_VOLT / 1023
SUPPLY_90 = 0.9e-6


def clock(time):
    phase = np.mod(time, PERIOD)
    return np.where(phase < PERIOD / 2, 1.2, 0.0)


def feedthrough(time):
    phase = np.mod(time, PERIOD / 2)
    return 4 * LSB * (phase / 20e-12) * np.exp(1 - phase / 20e-12)


def output(time, on_at, tau, level=FS_VOLT):
    """Full-scale output that starts at on_at and approaches its level with one time constant."""
    rise = 1 - np.exp(-np.clip(time - on_at, 0, None) / tau)
    return level * rise + feedthrough(time)


def write(path, time, v_diff, v_clk=None):
    data = np.column_stack([time, v_diff, clock(time) if v_clk is None else v_clk])
    with open(path, "w") as handle:
        handle.write("time v_diff v_clk\n")
        np.savetxt(handle, data, fmt="%.9e")
    return str(path)


def valid(time, v_diff):
    edges = np.arange(0, time[-1], PERIOD)
    return powerup.valid_time(time, v_diff, edges, PERIOD, SUPPLY_90)


def test_exponential_rise_is_valid_where_its_error_reaches_half_an_lsb():
    time = np.arange(0, 3e-6, STEP)
    t_valid, lsb = valid(time, output(time, 1.0e-6, 0.1e-6))
    # error 511.5 e^(-x/tau) LSB falls under 0.5 at x = tau ln(1023) = 0.6930 us, so the first whole
    # period after 1.6930 us starts at 1.694 us
    assert t_valid == pytest.approx(1.694e-6 - SUPPLY_90, abs=2.1e-9)
    assert lsb == pytest.approx(LSB, rel=1e-3)


def test_a_slower_rise_reads_later_in_either_order():
    time = np.arange(0, 4e-6, STEP)
    fast, _ = valid(time, output(time, 1.0e-6, 0.1e-6))
    slow, _ = valid(time, output(time, 1.0e-6, 0.2e-6))
    assert slow - fast == pytest.approx(0.1e-6 * np.log(1023), abs=4.2e-9)
    assert slow > fast


def test_a_late_disturbance_sets_the_time():
    time = np.arange(0, 3e-6, STEP)
    v = output(time, 1.0e-6, 0.05e-6)
    v = v + np.where((time > 2.0e-6) & (time < 2.0e-6 + 0.3e-9), 3 * LSB, 0.0)
    t_valid, _ = valid(time, v)
    assert t_valid == pytest.approx(2.002e-6 - SUPPLY_90, abs=1e-12)


def test_an_output_that_never_settles_fails():
    time = np.arange(0, 3e-6, STEP)
    with pytest.raises(MeasurementError, match="does not stay"):
        valid(time, output(time, 1.0e-6, 0.3e-6))


def test_a_record_settling_only_at_its_end_fails():
    time = np.arange(0, 2e-6, STEP)
    v = output(time, 1.0e-6, 0.05e-6)
    v = v + np.where((time > 1.98e-6) & (time < 1.981e-6), 3 * LSB, 0.0)
    with pytest.raises(MeasurementError, match="does not stay"):
        valid(time, v)


def test_reversed_polarity_fails():
    time = np.arange(0, 3e-6, STEP)
    with pytest.raises(MeasurementError, match="polarity"):
        valid(time, -output(time, 1.0e-6, 0.1e-6))


def test_a_dead_output_fails():
    time = np.arange(0, 3e-6, STEP)
    with pytest.raises(MeasurementError, match="not the code"):
        valid(time, output(time, 1.0e-6, 0.1e-6, level=0.5 * FS_VOLT))


def test_measure_reads_a_record_from_the_supply_edge(tmp_path):
    time = np.arange(0, 3e-6, STEP)
    path = write(tmp_path / "powerup.txt", time, output(time, 1.0e-6, 0.1e-6))
    figures = powerup.measure(path)
    assert figures["t_valid_us"] == pytest.approx(1.694 - 0.9, abs=2.1e-3)
    assert figures["lsb_uv"] == pytest.approx(LSB * 1e6, rel=1e-3)


def test_a_record_without_a_clock_fails(tmp_path):
    time = np.arange(0, 3e-6, STEP)
    path = write(tmp_path / "powerup.txt", time, output(time, 1.0e-6, 0.1e-6), np.zeros_like(time))
    with pytest.raises(MeasurementError):
        powerup.measure(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such record"):
        powerup.measure(str(tmp_path / "powerup.txt"))
