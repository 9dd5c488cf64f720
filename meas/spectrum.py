"""SFDR of the sine bench: v_diff resampled at 32 points a period over exactly 128 periods, no window."""

import os
import sys

import numpy as np

from meas import patterns, supply
from meas.records import MeasurementError, clock_edges, mean_over, read_record, run_post

POINTS_PER_PERIOD = 32

# board supplies of the macro that the analog power counts, VDDD apart
SUPPLY_CURRENTS = ("i_vdda", "i_vdds")
SPUR_BAND_HZ = (1e6, 250e6)


def sfdr_dbc(samples, sample_rate, fundamental_bin, band=SPUR_BAND_HZ):
    """Fundamental against the largest other bin whose frequency lies in `band`; DC is never a spur.

    Returns (sfdr in dBc, spur bin)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 4 * fundamental_bin or not np.all(np.isfinite(samples)):
        raise MeasurementError("the record is too short or not finite")
    spectrum = np.abs(np.fft.rfft(samples))
    frequency = np.fft.rfftfreq(len(samples), 1.0 / sample_rate)
    candidates = (frequency >= band[0]) & (frequency <= band[1])
    candidates[0] = False
    candidates[fundamental_bin] = False
    if spectrum[fundamental_bin] <= 0 or not np.any(candidates):
        raise MeasurementError("no fundamental")
    spur = int(np.argmax(np.where(candidates, spectrum, -1.0)))
    if spectrum[spur] <= 0:
        raise MeasurementError("an exactly clean spectrum: the record is not a simulation")
    return 20 * np.log10(spectrum[fundamental_bin] / spectrum[spur]), spur


def resample(time, signal, start, period, periods=patterns.SINE_POINTS, points=POINTS_PER_PERIOD):
    if start < time[0] or start + periods * period > time[-1]:
        raise MeasurementError("the record does not hold the measured periods")
    grid = start + np.arange(periods * points) * (period / points)
    return np.interp(grid, time, signal)


def polarity(samples, points=POINTS_PER_PERIOD):
    """Correlation of the settled second half of each period with the codes that should be there."""
    held = samples.reshape(-1, points)[:, points // 2:].mean(axis=1)
    codes = np.array(patterns.SINE_CODES, dtype=float)
    return float(np.corrcoef(held, codes)[0, 1])


def drift_pct(time, v_fsadj, start, period, periods=patterns.SINE_POINTS):
    """Full-scale drift over the measured periods: the spread of FSADJ's mean in each period, in % of
    its mean, since the full scale follows FSADJ over the set resistor."""
    means = np.array([mean_over(time, v_fsadj, start + k * period, start + (k + 1) * period)
                      for k in range(periods)])
    return float((means.max() - means.min()) / means.mean() * 100)


def measure(path, vdd):
    rails = [f"v_{rail}" for rail in supply.RAILS]
    record = read_record(path, ["v_diff", "v_clk", *SUPPLY_CURRENTS, *rails], ["v_fsadj"])
    time = record["time"]
    edges, period = clock_edges(record, path)
    number = patterns.switch_edge(len(patterns.HEAD) + patterns.SINE_LEAD_IN)
    if number >= len(edges):
        raise MeasurementError(f"{path}: the record ends before clock edge {number}")
    start = edges[number]
    samples = resample(time, record["v_diff"], start, period)
    sfdr, spur = sfdr_dbc(samples, POINTS_PER_PERIOD / period, patterns.SINE_CYCLES)
    match = polarity(samples)
    if match < 0.9:
        raise MeasurementError(f"{path}: the output does not follow the codes (correlation {match:.3f}); "
                               "reversed polarity or a wrong latency")
    stop = start + patterns.SINE_POINTS * period
    power = -vdd * sum(mean_over(time, record[name], start, stop) for name in SUPPLY_CURRENTS)
    spectrum = np.abs(np.fft.rfft(samples))
    figures = {
        "sfdr_tran_dbc": sfdr,
        "spur_mhz": spur / (patterns.SINE_POINTS * period) / 1e6,
        "fundamental_mv": 2 * spectrum[patterns.SINE_CYCLES] / len(samples) * 1e3,
        "pa_mw": power * 1e3,
        "code_correlation": match,
    }
    figures.update(supply.ripple(record, start, stop))
    if "v_fsadj" in record:
        figures["fs_drift_pct"] = drift_pct(time, record["v_fsadj"], start, period)
    return figures, samples, period


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("spectrum measurement failed: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    return run_post(lambda path: measure(path, vdd)[0], "sine.txt", "spectrum", argv)


if __name__ == "__main__":
    sys.exit(main())
