"""Impedance peak of each supply pair's decoupling with its package (the decap_z bench)."""

import sys

import numpy as np

from meas.records import MeasurementError, read_record, run_post

PAIRS = ("vdda_vssa", "vdds_vsss", "vdda_vsss")
CLOCK_HZ = 500e6


def peak(frequency, impedance):
    """Largest impedance, its frequency, its Q (peak frequency over the band within 3 dB of the peak)
    and the impedance at the clock frequency."""
    if impedance.size < 3 or frequency[0] > CLOCK_HZ or frequency[-1] < CLOCK_HZ:
        raise MeasurementError("the sweep does not hold the clock frequency")
    index = int(np.argmax(impedance))
    inside = impedance >= impedance[index] / np.sqrt(2)
    low, high = index, index
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < impedance.size - 1 and inside[high + 1]:
        high += 1
    if low == 0 or high == impedance.size - 1:
        raise MeasurementError("the impedance peak is not inside the sweep")
    quality = frequency[index] / (frequency[high] - frequency[low])
    at_clock = float(np.exp(np.interp(np.log(CLOCK_HZ), np.log(frequency), np.log(impedance))))
    return float(impedance[index]), float(frequency[index]), float(quality), at_clock


def measure(path):
    record = read_record(path, [f"z_{pair}" for pair in PAIRS])
    frequency = record["time"]
    figures = {}
    for pair in PAIRS:
        z_peak, f_peak, quality, z_clock = peak(frequency, record[f"z_{pair}"])
        figures[f"{pair}_peak_ohm"] = z_peak
        figures[f"{pair}_peak_mhz"] = f_peak / 1e6
        figures[f"{pair}_q"] = quality
        figures[f"{pair}_clock_ohm"] = z_clock
    return figures


def main(argv=None):
    return run_post(measure, "decap_z.txt", "impedance", sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
