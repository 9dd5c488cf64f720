"""PNG plots of bench records: the sine spectrum, the mid-code transition, the full-scale step and the
model's static linearity."""

import argparse
import os
import sys

import numpy as np

from meas import glitch, patterns, settle, spectrum, static
from meas.records import MeasurementError, clock_edges, print_figures, read_record


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def levels_dbc(samples):
    magnitude = np.abs(np.fft.rfft(samples))
    return 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude[patterns.SINE_CYCLES])


def plot_spectrum(record_path, title):
    """The transistor spectrum of a sine run, and the model's beside it when the run folder holds it."""
    figures, samples, period = spectrum.measure(record_path, 1.2)
    figures.pop("pa_mw")
    plt = pyplot()
    frequency = np.fft.rfftfreq(len(samples), period / spectrum.POINTS_PER_PERIOD) / 1e6
    band = frequency <= 250
    fig, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    axis.vlines(frequency[band], -120, levels_dbc(samples)[band], linewidth=1.2, label="transistors")
    text = f"{title}: SFDR {figures['sfdr_tran_dbc']:.1f} dBc at 50.78 MHz"

    # the model's samples over the same 128 periods
    model_path = os.path.join(os.path.dirname(record_path), "model_samples.txt")
    if os.path.exists(model_path):
        model = np.loadtxt(model_path, ndmin=1)
        if model.shape != samples.shape:
            raise MeasurementError(f"{model_path}: {model.size} samples, not {samples.size}")
        sfdr, _ = spectrum.sfdr_dbc(model, spectrum.POINTS_PER_PERIOD / period, patterns.SINE_CYCLES)
        figures["sfdr_model_dbc"] = sfdr
        axis.plot(frequency[band], levels_dbc(model)[band], "o", markersize=3, fillstyle="none", label="model")
        axis.legend(loc="upper right", fontsize=8)
        text += f", model {sfdr:.1f} dBc"
    axis.set_ylim(-110, 5)
    axis.set_xlim(0, 250)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(text, fontsize=10)
    axis.grid(alpha=0.3)
    return fig, figures


def plot_linearity(folder, title):
    """INL and DNL of the sample's own cell currents, and max |INL| and |DNL| of the 1000 model draws
    against their limits, from a model bench run folder."""
    from model import run_model

    parameters = run_model.read_parameters(os.path.join(folder, "model_parameters.txt"))
    cells = [parameters[f"current_{k}"] for k in range(run_model.CELLS)]
    inl, dnl = static.inl_dnl(static.code_levels(cells))
    levels_path = os.path.join(folder, "model_levels.txt")
    try:
        levels = np.loadtxt(levels_path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{levels_path}: {error}") from None
    worst = np.array([[np.max(np.abs(part)) for part in static.inl_dnl(row)] for row in levels])
    figures = run_model.linearity(levels)
    figures.update(inl_lsb=float(np.max(np.abs(inl))), dnl_lsb=float(np.max(np.abs(dnl))))

    plt = pyplot()
    fig, axes = plt.subplots(2, 2, figsize=(8, 5), dpi=100)
    codes = np.arange(static.CODES)
    axes[0][0].plot(codes, inl, linewidth=0.8)
    axes[0][0].set_ylabel("INL (LSB)")
    axes[1][0].plot(codes[1:], dnl, linewidth=0.8)
    axes[1][0].set_ylabel("DNL (LSB)")
    axes[1][0].set_xlabel("code")
    axes[0][0].set_title(f"{title}: measured cell currents", fontsize=10)
    for row, (name, limit) in enumerate((("max |INL|", run_model.INL_LIMIT), ("max |DNL|", run_model.DNL_LIMIT))):
        axis = axes[row][1]
        axis.hist(worst[:, row], bins=40)
        axis.axvline(limit, color="tab:red", linestyle="--")
        axis.set_xlabel(f"{name} of a draw (LSB)")
    axes[0][1].set_title(f"{len(levels)} model draws: yield {figures['lin_yield_pct']:.1f} %", fontsize=10)
    for axis in axes.flat:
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
        start, end, lsb, _, _ = settle.settling(time, v_diff, edge, period)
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


PLOTS = {"spectrum": plot_spectrum, "glitch": plot_glitch, "step": plot_step, "linearity": plot_linearity}


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot a bench record as PNG")
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("record", help="a bench record, or a model run folder for linearity")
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
