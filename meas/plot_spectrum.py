"""Spectrum plot of a sine bench record, as PNG."""

import argparse
import sys

import numpy as np

from meas import patterns, spectrum
from meas.records import MeasurementError, print_figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the spectrum of a sine bench record")
    parser.add_argument("record")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="whole DAC, transistors, typical")
    args = parser.parse_args(argv)
    try:
        figures, samples, period = spectrum.measure(args.record, args.vdd)
    except MeasurementError as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    magnitude = np.abs(np.fft.rfft(samples))
    frequency = np.fft.rfftfreq(len(samples), period / spectrum.POINTS_PER_PERIOD) / 1e6
    level = 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude[patterns.SINE_CYCLES])
    band = frequency <= 250
    fig, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    axis.vlines(frequency[band], -120, level[band], linewidth=1.2)
    axis.set_ylim(-110, 5)
    axis.set_xlim(0, 250)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"{args.title}: SFDR {figures['sfdr_tran_dbc']:.1f} dBc at 50.78 MHz")
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.png)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
