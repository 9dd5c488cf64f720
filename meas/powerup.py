"""Power-up of the whole macro: time from the supplies reaching 90 % to the first output within 0.5 LSB.

The output is compared with its own steady waveform at the same clock phase, taken from the last
period of the record, so clock feedthrough is not read as an error."""

import sys

import numpy as np

from meas.records import MeasurementError, clock_edges, read_record, run_post

FULL_SCALE = 1023
NOMINAL_FS_V = 3.996e-3 * 25.0

# A record whose output ends more than 10 % off the nominal full scale has not powered up, or holds the
# wrong code, so it gives no figure.
FS_WINDOW = 0.10

# The output must stay in the band over this much of the record's end, so that a slow drift toward
# the last period is not read as settled.
SETTLED_TIME = 0.5e-6


def valid_time(time, v_diff, edges, period, supply_90, band_lsb=0.5, code=FULL_SCALE):
    """Start of the first clock period from which v_diff stays within the band of its steady waveform,
    in s after supply_90, and the LSB in V."""
    edges = np.asarray(edges)
    edges = edges[edges + period <= time[-1]]
    settled_periods = int(round(SETTLED_TIME / period))
    if len(edges) < settled_periods + 2:
        raise MeasurementError("too few whole clock periods in the record")
    points = 400
    phase = np.arange(points) * period / points
    steady = np.interp(edges[-1] + phase, time, v_diff)

    # v_diff moves by two unit currents a code, from -1023 units at code 0 to +1023 at full scale
    units = 2 * code - FULL_SCALE
    lsb = 2 * steady.mean() / units
    if lsb <= 0:
        raise MeasurementError("reversed output polarity: the steady output has the wrong sign")
    if abs(steady.mean() / (NOMINAL_FS_V * units / FULL_SCALE) - 1) > FS_WINDOW:
        raise MeasurementError(f"steady output {steady.mean() * 1e3:.2f} mV is not the code's level")
    outside = [k for k, edge in enumerate(edges)
               if np.max(np.abs(np.interp(edge + phase, time, v_diff) - steady)) > band_lsb * lsb]
    first = outside[-1] + 1 if outside else 0
    if first > len(edges) - settled_periods:
        raise MeasurementError("the output does not stay within the band before the record ends")
    return edges[first] - supply_90, lsb


def measure(path, supply_90_us="0.9"):
    record = read_record(path, ["v_diff", "v_clk"])
    edges, period = clock_edges(record, path)
    supply_90 = float(supply_90_us) * 1e-6
    t_valid, lsb = valid_time(record["time"], record["v_diff"], edges, period, supply_90)
    return {"t_valid_us": t_valid * 1e6, "lsb_uv": lsb * 1e6}


def main(argv=None):
    return run_post(measure, "powerup.txt", "power-up", sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
