import numpy as np
import pytest

from meas import flips
from meas.records import MeasurementError

PERIOD = 2e-9
STEP = 1e-12
SIZE = 125e-6
DELAY = 520e-12
CHARGE = 3e-15
DATA_CHARGE = -1e-15

# idle with the cell on IOUTN, flip up, idle on IOUTP, flip down, as the model's flips deck runs them
IDLE_N = 1
UP = 3
IDLE_P = 5
DOWN = 7


def window(edge):
    start = (edge - 1) * PERIOD + 0.5e-9
    return start, edge * PERIOD, start + 2 * PERIOD


def kicks(time, state):
    """Clock feedthrough at both clock edges, larger with the cell on IOUTP."""
    phase = np.mod(time, PERIOD)
    size = 8e-6 if state else 5e-6
    return size * (np.exp(-((phase - 0.3e-9) / 30e-12) ** 2) - np.exp(-((phase - 1.3e-9) / 30e-12) ** 2))


def pulse(time, centre, charge, width=40e-12):
    return charge / (width * np.sqrt(np.pi)) * np.exp(-((time - centre) / width) ** 2)


def ramp(time, centre, width):
    """0 to 1: a step at centre, or a linear ramp of that width centred on it."""
    if width == 0:
        return (time > centre).astype(float)
    return np.clip((time - centre + width / 2) / width, 0.0, 1.0)


def record(up_delay=DELAY, down_delay=DELAY, up_size=SIZE, down_size=SIZE, down_charge=-CHARGE, up_ramp=0.0,
           down_ramp=0.0, up_reach=1.0, charges=True):
    time = np.arange(0, 9 * PERIOD + 0.6e-9, STEP)
    up_at = UP * PERIOD + up_delay
    down_at = DOWN * PERIOD + down_delay
    state = (time > up_at) & (time <= down_at)
    # up_reach below 1 leaves the rest of the up flip to 0.1 ns before the next idle window
    rest = (1 - up_reach) * (time > (IDLE_P - 1) * PERIOD + 0.4e-9)
    current = (-60e-6 + up_size * (up_reach * ramp(time, up_at, up_ramp) + rest)
               - down_size * ramp(time, down_at, down_ramp))
    current = current + np.where(state, kicks(time, True), kicks(time, False))
    if charges:
        current += pulse(time, up_at + 20e-12, CHARGE) + pulse(time, down_at + 20e-12, down_charge)
        current += pulse(time, (UP - 1) * PERIOD + 1.3e-9, DATA_CHARGE)
    return time, current


def measure(time, current, edge, direction):
    references = (window(IDLE_N)[0], window(IDLE_P)[0])
    if direction < 0:
        references = references[::-1]
    return flips.flip(time, current, *window(edge), direction, SIZE, *references)


def test_known_delay_and_charges_of_both_directions():
    time, current = record(down_delay=560e-12)
    up = measure(time, current, UP, 1)
    down = measure(time, current, DOWN, -1)
    assert up["delay"] == pytest.approx(DELAY, abs=1e-12)
    assert down["delay"] == pytest.approx(560e-12, abs=1e-12)
    assert up["charge"] == pytest.approx(CHARGE, rel=0.01)
    assert down["charge"] == pytest.approx(-CHARGE, rel=0.01)
    assert up["data_charge"] == pytest.approx(DATA_CHARGE, rel=0.01)
    assert down["data_charge"] == pytest.approx(0, abs=1e-17)
    assert up["step"] == pytest.approx(SIZE, rel=1e-3)


def test_known_edge_times_in_both_orders():
    # a linear ramp of width T rises from 10 to 90 % in 0.8 T, and is centred on its midpoint; the
    # switching charges are left out, since their pulses are part of the flip's rise
    for up_ramp, down_ramp in ((150e-12, 250e-12), (250e-12, 150e-12)):
        time, current = record(down_delay=560e-12, up_ramp=up_ramp, down_ramp=down_ramp, charges=False)
        up = measure(time, current, UP, 1)
        down = measure(time, current, DOWN, -1)
        assert up["edge"] == pytest.approx(0.8 * up_ramp, abs=3e-12)
        assert down["edge"] == pytest.approx(0.8 * down_ramp, abs=3e-12)
        assert up["delay"] == pytest.approx(DELAY, abs=2e-12)
        assert down["delay"] == pytest.approx(560e-12, abs=2e-12)


def test_an_instant_step_has_an_edge_of_one_grid_step():
    time, current = record(charges=False)
    assert 0 <= measure(time, current, UP, 1)["edge"] <= 2e-12


def test_a_flip_that_stops_short_of_90_percent_fails():
    time, current = record(up_ramp=150e-12, up_reach=0.85, charges=False)
    with pytest.raises(MeasurementError):
        measure(time, current, UP, 1)


def test_state_dependent_kicks_leave_no_charge():
    time, current = record()
    current = current - pulse(time, UP * PERIOD + DELAY + 20e-12, CHARGE)
    assert measure(time, current, UP, 1)["charge"] == pytest.approx(0, abs=0.05e-15)


def test_a_missing_flip_fails():
    time, current = record(up_size=0.0)
    with pytest.raises(MeasurementError):
        measure(time, current, UP, 1)


def test_a_flip_the_wrong_way_fails():
    time, current = record()
    with pytest.raises(MeasurementError):
        measure(time, current, UP, -1)


def test_a_flip_one_period_late_fails():
    time, current = record(up_delay=DELAY + PERIOD)
    with pytest.raises(MeasurementError):
        measure(time, current, UP, 1)


def test_a_flip_before_its_edge_fails():
    time, current = record(up_delay=-300e-12)
    with pytest.raises(MeasurementError):
        measure(time, current, UP, 1)


def test_a_flip_of_the_wrong_size_fails():
    time, current = record(up_size=2.5 * SIZE, down_size=2.5 * SIZE)
    with pytest.raises(MeasurementError):
        measure(time, current, UP, 1)


def test_a_window_outside_the_record_fails():
    time, current = record()
    with pytest.raises(MeasurementError):
        flips.flip(time, current, *window(9), 1, SIZE, window(IDLE_N)[0], window(IDLE_P)[0])


def test_an_idle_window_that_overlaps_the_flip_fails():
    time, current = record()
    with pytest.raises(MeasurementError):
        flips.flip(time, current, *window(UP), 1, SIZE, window(IDLE_N)[0], window(UP)[0] + PERIOD)
