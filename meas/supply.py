"""On-chip supply ripple and the charge that a supply delivers each clock period."""

import numpy as np

from meas.records import MeasurementError

# each pin's rail against the board ground, the switch gates' OFF level, each pair's difference, and
# the ON switch's gate supply against the sources' supply
RAILS = ("vdda", "vssa", "vdds", "vsss", "vsw")
PAIRS = (("vdda", "vssa"), ("vdds", "vsss"), ("vdda", "vsss"), ("vsw", "vsss"))


def peak_to_peak(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if start < time[0] or stop > time[-1] or np.count_nonzero(inside) < 2:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    return float(np.max(signal[inside]) - np.min(signal[inside]))


def ripple(record, start, stop):
    """Peak-to-peak ripple in mV of each rail (columns v_vdda, v_vssa, v_vdds, v_vsss, v_vsw) and of each pair."""
    for rail in RAILS:
        if f"v_{rail}" not in record:
            raise MeasurementError(f"the record has no v_{rail}")
    time = record["time"]
    figures = {}
    for rail in RAILS:
        figures[f"{rail}_pp_mv"] = peak_to_peak(time, record[f"v_{rail}"], start, stop) * 1e3
    for high, low in PAIRS:
        difference = record[f"v_{high}"] - record[f"v_{low}"]
        figures[f"{high}_{low}_pp_mv"] = peak_to_peak(time, difference, start, stop) * 1e3
    return figures


def charge_per_period(time, current, edges):
    """Charge drawn from a supply in each period between successive clock edges, and the charge above
    the period's mean current, which the decoupling delivers.

    `current` is the current into the circuit (positive when drawn). Returns two arrays, one value a
    period."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the record does not hold the clock periods")
    total, burst = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = np.linspace(start, stop, 4001)
        value = np.interp(grid, time, current)
        charge = float(np.trapezoid(value, grid))
        excess = np.clip(value - charge / (stop - start), 0, None)
        total.append(charge)
        burst.append(float(np.trapezoid(excess, grid)))
    return np.array(total), np.array(burst)
