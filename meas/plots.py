"""PNG plots of bench records: the sine spectrum, the mid-code transition and the full-scale step."""

import argparse
import sys

import numpy as np

from meas import glitch, patterns, settle, spectrum
from meas.records import MeasurementError, clock_edges, print_figures, read_record


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_spectrum(record_path, title):
    figures, samples, period = spectrum.measure(record_path, 1.2)
    figures.pop("pa_mw")
    plt = pyplot()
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
    axis.set_title(f"{title}: SFDR {figures['sfdr_tran_dbc']:.1f} dBc at 50.78 MHz")
    axis.grid(alpha=0.3)
    return fig, figures


def plot_glitch(record_path, title):
    figures = glitch.measure(record_path)
    record = read_record(record_path, ["v_diff", "v_clk"], glitch.GATES)
    edges, period = clock_edges(record, record_path)
    plt = pyplot()
    full = patterns.first_index(patterns.GLITCH, patterns.FULL_SCALE)
    edge = edges[patterns.switch_edge(patterns.first_index(patterns.GLITCH, 512, full))]
    time = record["time"]
    window = (time >= edge - 0.5e-9) & (time <= edge + glitch.WINDOW + 0.5e-9)
    _, v511, v512 = glitch.glitch_area(time, record["v_diff"], edge, period, figures["t_pd_ns"] * 1e-9)
    lsb = (v512 - v511) / figures["mid_step_lsb"]
    t = (time[window] - edge) * 1e9
    ideal = np.where(t < figures["t_pd_ns"], 0.0, v512 - v511) / lsb
    rows = 2 if all(name in record for name in glitch.GATES) else 1
    fig, axes = plt.subplots(rows, 1, figsize=(7, 2.6 * rows), dpi=100, sharex=True, squeeze=False)
    axis = axes[0][0]
    axis.plot(t, (record["v_diff"][window] - v511) / lsb, label="v_diff - v_511")
    axis.plot(t, ideal, "--", label="ideal step at t_pd")
    axis.set_ylabel("LSB")
    axis.set_title(f"511 to 512, {title}: {figures['glitch_pvs']:.3f} pV s")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    if rows == 2:
        gates = axes[1][0]
        gates.plot(t, record["v_gp"][window], label="GP31")
        gates.plot(t, record["v_gn"][window], label="GN31")
        gates.set_ylabel("V")
        gates.legend(loc="upper right", fontsize=8)
        gates.grid(alpha=0.3)
    axes[-1][0].set_xlabel("time after the CLK edge (ns)")
    return fig, figures


def plot_step(record_path, title):
    figures = settle.measure(record_path)
    record = read_record(record_path, ["v_diff", "v_clk"])
    edges, period = clock_edges(record, record_path)
    time, v_diff = record["time"], record["v_diff"]
    plt = pyplot()
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    up = patterns.first_index(patterns.STEP, patterns.FULL_SCALE)
    down = patterns.first_index(patterns.STEP, 0, up)
    for axis, index, name in ((axes[0], up, "up"), (axes[1], down, "down")):
        edge = edges[patterns.switch_edge(index)]
        start, end, lsb, _ = settle.settling(time, v_diff, edge, period)
        window = (time >= edge - 0.5e-9) & (time <= edge + 3 * period)
        final = np.interp(edge + (settle.HOLD - 1) * period + (time[window] - edge) % period, time, v_diff)
        axis.plot((time[window] - edge) * 1e9, (v_diff[window] - final) / abs(lsb), linewidth=1)
        axis.axhspan(-0.5, 0.5, color="tab:green", alpha=0.2)
        axis.axvline((start - edge) * 1e9, color="grey", linestyle=":")
        axis.axvline((end - edge) * 1e9, color="grey", linestyle="--")
        axis.set_ylim(-8, 8)
        axis.set_xlabel("time after the CLK edge (ns)")
        axis.set_title(f"{name}: {figures[f'settle_{name}_ns']:.2f} ns", fontsize=10)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error against the final code (LSB)")
    fig.suptitle(f"full-scale step, {title}", fontsize=10)
    return fig, figures


PLOTS = {"spectrum": plot_spectrum, "glitch": plot_glitch, "step": plot_step}


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot a bench record as PNG")
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("record")
    parser.add_argument("png")
    parser.add_argument("--title", default="transistors, tt")
    args = parser.parse_args(argv)
    try:
        fig, figures = PLOTS[args.kind](args.record, args.title)
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    fig.tight_layout()
    fig.savefig(args.png)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
