"""Full-scale settling and full-scale current of the step bench.

Errors are taken against the steady waveform of each code at the same clock phase, because the clock
feeds through every period and would otherwise be read as settling."""

import sys

import numpy as np

from meas import patterns, supply
from meas.records import MeasurementError, clock_edges, mean_over, read_record, run_post

LOAD_OHM = 25.0
HOLD = patterns.HOLD


def settling(time, v_diff, edge, period, codes=patterns.FULL_SCALE, band_lsb=0.5):
    """Start and end of the transition launched at `edge`, in s, the signed LSB, the largest deviation
    from the initial code's waveform in the period that ends at the edge, in LSB, and that deviation's
    net area over the period, in V s.

    p_i and p_f are the last periods before and after the step in which the code is held both at the
    switches and at the register input: the period before the one that ends at the edge, and the fifth
    after it (the pattern holds each step code one period longer at the input). In the period before an
    edge the register's master already follows the next code, which shifts the clock feedthrough. The
    transition starts when v_diff - p_i first leaves the band after the edge, and has settled at the last
    time within the next two periods that v_diff - p_f is outside it."""
    if edge - 2 * period < time[0] or edge + HOLD * period > time[-1]:
        raise MeasurementError("the record does not hold the periods around the step")
    points = 2000
    step = period / points
    phase = np.arange(points) * step
    initial = np.interp(edge - 2 * period + phase, time, v_diff)
    final = np.interp(edge + (HOLD - 1) * period + phase, time, v_diff)
    signed_lsb = (final.mean() - initial.mean()) / codes
    lsb = abs(signed_lsb)
    if lsb < 1e-7:
        raise MeasurementError("no transition at the edge")
    before = np.interp(edge - period + phase, time, v_diff)
    early = float(np.max(np.abs(before - initial))) / lsb
    early_area = float(np.sum(before - initial)) * step
    grid = np.arange(2 * points) * step
    v = np.interp(edge + grid, time, v_diff)
    reference_initial = np.tile(initial, 2)[: len(grid)]
    reference_final = np.tile(final, 2)[: len(grid)]
    left = np.nonzero(np.abs(v - reference_initial) > band_lsb * lsb)[0]
    if len(left) == 0:
        raise MeasurementError("the output never leaves the initial code's waveform")
    outside = np.nonzero(np.abs(v - reference_final) > band_lsb * lsb)[0]
    end = grid[outside[-1]] + step if len(outside) else grid[left[0]]
    return edge + grid[left[0]], edge + end, signed_lsb, early, early_area


def measure(path):
    rails = [f"v_{rail}" for rail in supply.RAILS]
    record = read_record(path, ["v_diff", "v_clk", "v_outp", "v_outn", *rails])
    time, v_diff = record["time"], record["v_diff"]
    edges, period = clock_edges(record, path)
    pattern = patterns.STEP
    up = patterns.first_index(pattern, patterns.FULL_SCALE)
    down = patterns.first_index(pattern, 0, up)
    figures = {}
    for name, index, sign in (("up", up, 1), ("down", down, -1)):
        number = patterns.switch_edge(index)
        if number >= len(edges):
            raise MeasurementError(f"{path}: the record ends before clock edge {number}")
        start, end, lsb, early, early_area = settling(time, v_diff, edges[number], period)
        if lsb * sign < 0:
            raise MeasurementError(f"{path}: reversed output polarity on the full-scale step {name}")
        figures[f"settle_{name}_ns"] = (end - start) * 1e9
        figures[f"settle_clk_{name}_ns"] = (end - edges[number]) * 1e9
        figures[f"start_{name}_ps"] = (start - edges[number]) * 1e12
        figures[f"pre_edge_{name}_lsb"] = early
        figures[f"pre_edge_{name}_area_pvs"] = early_area * 1e12
    figures["settle_ns"] = max(figures["settle_up_ns"], figures["settle_down_ns"])
    figures["settle_clk_ns"] = max(figures["settle_clk_up_ns"], figures["settle_clk_down_ns"])
    figures["pre_edge_lsb"] = max(figures["pre_edge_up_lsb"], figures["pre_edge_down_lsb"])
    figures["pre_edge_area_pvs"] = max(abs(figures["pre_edge_up_area_pvs"]),
                                       abs(figures["pre_edge_down_area_pvs"]))

    # full scale: both outputs in the last held period of code 1023
    edge = edges[patterns.switch_edge(up)]
    window = (edge + (HOLD - 1) * period, edge + HOLD * period)
    current_p = mean_over(time, record["v_outp"], *window) / LOAD_OHM
    current_n = mean_over(time, record["v_outn"], *window) / LOAD_OHM
    figures["ifs_ma"] = (current_p + current_n) * 1e3
    figures["ioutn_at_fs_ua"] = current_n * 1e6

    # ripple from the first switching edge of the pattern to the end of the record
    figures.update(supply.ripple(record, edges[patterns.switch_edge(0)], time[-1]))
    return figures


def main(argv=None):
    return run_post(measure, "step.txt", "settling", sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
