"""One-cell flips: midpoint delay, 10 to 90 % time, switching charge and data charge of the differential
output current."""

import numpy as np

from meas.records import MeasurementError

GRID = 0.5e-12
LEVEL_SPAN = 0.2e-9
LATEST = 1.5e-9
SIZE_RANGE = (0.5, 1.5)
SETTLED = 0.25


def flip(time, current, start, edge, stop, direction, size, before_start, after_start):
    """Flip of one cell at the clock edge `edge` inside the window [start, stop], whose data change after start.

    The registers kick the output at every clock edge, and the kick depends on the state each cell
    is in. before_start and after_start are the starts of idle windows, a whole number of periods
    earlier, that hold the cells in the states before and after the flip; their currents are the
    reference on either side of the midpoint. direction is +1 when the cell moves to IOUTP and -1
    back, size the expected step. Returns the midpoint delay from the edge, the 10 to 90 % time (the
    last rise through 10 % before the midpoint to the first rise through 90 % after it), the
    switching charge (after the edge, against the references switched at the midpoint), the data
    charge (before the edge) and the step."""
    if not start < edge < stop:
        raise MeasurementError(f"the edge {edge:.4g} s is outside its window")
    length = stop - start
    for reference in (start, before_start, after_start):
        if reference - LEVEL_SPAN < time[0] or reference + length > time[-1]:
            raise MeasurementError(f"window {reference:.4g} to {reference + length:.4g} s is outside the record")
        if reference != start and reference + length > start + GRID and reference < stop - GRID:
            raise MeasurementError(f"the idle window at {reference:.4g} s overlaps the flip at {edge:.4g} s")
    grid = np.arange(start - LEVEL_SPAN, stop + GRID / 2, GRID)
    signal = np.interp(grid, time, current)
    before = np.interp(grid - (start - before_start), time, current)
    after = np.interp(grid - (start - after_start), time, current)

    def mean(values, lower, upper):
        part = (grid >= lower) & (grid <= upper)
        return float(np.mean(values[part]))

    inside = grid >= start
    step = float(np.mean((after - before)[inside]))
    if step * direction <= 0:
        raise MeasurementError(f"the idle windows around the flip at {edge:.4g} s differ the wrong way")
    if not SIZE_RANGE[0] * size <= abs(step) <= SIZE_RANGE[1] * size:
        raise MeasurementError(f"the flip at {edge:.4g} s moves {abs(step):.4g} A, expected {size:.4g} A")
    if abs(mean(signal - before, start - LEVEL_SPAN, start)) > SETTLED * abs(step):
        raise MeasurementError(f"the output before the flip at {edge:.4g} s is not in the state before it")
    if abs(mean(signal - after, stop - LEVEL_SPAN, stop)) > SETTLED * abs(step):
        raise MeasurementError(f"the flip at {edge:.4g} s does not reach the state after it: missing, reversed or late")

    # midpoint crossing of the output against the state before the flip
    rise = direction * (signal - before)
    beyond = rise > abs(step) / 2
    crossings = np.nonzero(~beyond[:-1] & beyond[1:] & inside[1:])[0]
    if len(crossings) == 0:
        raise MeasurementError(f"the flip at {edge:.4g} s never crosses its midpoint")
    index = crossings[0]
    crossing = grid[index] + (abs(step) / 2 - rise[index]) * GRID / (rise[index + 1] - rise[index])
    if crossing <= edge:
        raise MeasurementError(f"the flip at {edge:.4g} s crosses its midpoint before the edge")
    if crossing > edge + LATEST or crossing > stop - LEVEL_SPAN:
        raise MeasurementError(f"the flip at {edge:.4g} s crosses its midpoint {crossing - edge:.4g} s late")

    def through(level, candidates):
        index = candidates[0] if level > 0.5 else candidates[-1]
        return grid[index] + (level * abs(step) - rise[index]) * GRID / (rise[index + 1] - rise[index])

    low = rise > 0.1 * abs(step)
    low_crossings = np.nonzero(~low[:-1] & low[1:] & inside[1:])[0]
    low_crossings = low_crossings[low_crossings <= index]
    high = rise > 0.9 * abs(step)
    high_crossings = np.nonzero(~high[:-1] & high[1:])[0]
    high_crossings = high_crossings[(high_crossings >= index) & (grid[high_crossings] < stop - LEVEL_SPAN)]
    if len(low_crossings) == 0:
        raise MeasurementError(f"the flip at {edge:.4g} s does not rise through 10 % after the edge")
    if len(high_crossings) == 0:
        raise MeasurementError(f"the flip at {edge:.4g} s does not rise through 90 % after its midpoint")
    edge_time = through(0.9, high_crossings) - through(0.1, low_crossings)

    def charge(lower, upper, reference):
        part = (grid >= lower) & (grid <= upper)
        return float(np.trapezoid((signal - reference)[part], grid[part]))

    return {
        "delay": crossing - edge,
        "edge": edge_time,
        "charge": charge(edge, stop, np.where(grid > crossing, after, before)),
        "data_charge": charge(start, edge, before),
        "step": step,
    }
