"""Mid-code glitch of the glitch bench: net area of v_diff against the ideal delayed step."""

import sys

import numpy as np

from meas import patterns, supply
from meas.records import MeasurementError, clock_edges, mean_over, read_record, record_path, run_post

WINDOW = 2e-9


def step_delay(time, v_diff, edge, period):
    """Midpoint delay of a large step after `edge`, and the levels before and after it."""
    before = mean_over(time, v_diff, edge - period, edge)
    after = mean_over(time, v_diff, edge + 2 * period, edge + 4 * period)
    middle = 0.5 * (before + after)
    window = (time >= edge) & (time <= edge + 2 * period)
    t, v = time[window], v_diff[window]
    crossed = np.nonzero((v - middle) * np.sign(after - before) >= 0)[0]
    if len(crossed) == 0 or crossed[0] == 0:
        raise MeasurementError(f"no transition after the edge at {edge * 1e9:.3f} ns")
    i = crossed[0]
    t_mid = t[i - 1] + (middle - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    return t_mid - edge, before, after


def glitch_area(time, v_diff, edge, period, t_pd):
    """Signed area in V s over WINDOW from `edge`, against a step from the level of the period before the
    edge to the mean of the third and fourth periods after it, placed t_pd after the edge."""
    v_from = mean_over(time, v_diff, edge - period, edge)
    v_to = mean_over(time, v_diff, edge + 2 * period, edge + 4 * period)
    grid = np.linspace(edge, edge + WINDOW, 20001)
    ideal = np.where(grid < edge + t_pd, v_from, v_to)
    error = np.interp(grid, time, v_diff) - ideal
    return float(np.trapezoid(error, grid)), v_from, v_to


def finger_times(time, currents, edge, period):
    """Time after `edge` at which each finger current passes half way between its levels."""
    result = []
    for current in currents:
        before = mean_over(time, current, edge - 0.5 * period, edge)
        after = mean_over(time, current, edge + 0.5 * period, edge + period)
        if abs(after - before) < 1e-9:
            raise MeasurementError("a finger current does not move at the edge")
        middle = 0.5 * (before + after)
        window = (time >= edge) & (time <= edge + period)
        t, i = time[window], current[window]
        crossed = np.nonzero((i - middle) * np.sign(after - before) >= 0)[0]
        if len(crossed) == 0 or crossed[0] == 0:
            raise MeasurementError("a finger current does not cross half way")
        k = crossed[0]
        result.append(t[k - 1] + (middle - i[k - 1]) * (t[k] - t[k - 1]) / (i[k] - i[k - 1]) - edge)
    return result


# operating points of the cell that turns on at 511 to 512 (unary cell 31), printed beside the figure
PROBES = ("v_com", "v_src", "v_vbp", "v_vbc", "v_fsadj", "v_vdda")
GATES = ("v_gp", "v_gn")


def crossing_voltage(time, gate_a, gate_b, edge, period):
    """Voltage at which two complementary gate waveforms cross in the period after `edge`."""
    window = (time >= edge) & (time <= edge + period)
    t, a, b = time[window], gate_a[window], gate_b[window]
    difference = a - b
    change = np.nonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))[0]
    if len(change) == 0:
        raise MeasurementError("the switch gates do not cross after the edge")
    k = change[0]
    share = difference[k] / (difference[k] - difference[k + 1])
    return a[k] + share * (a[k + 1] - a[k])


def steady(time, v_diff, start, period, points=2000):
    """One period of v_diff from `start`, sampled at `points` phases."""
    return np.interp(start + np.arange(points) * (period / points), time, v_diff)


def peak_and_energy(time, v_diff, edge, period, t_pd):
    """Peak of the glitch and its energy, 0.5 x height x impulse time.

    The error is taken against each code's own steady waveform at the same clock phase (the 511 period
    two before the edge, the 512 period three after it), switched at t_pd, so the clock feedthrough that
    every period carries is not read as glitch. The impulse time is the base of a triangle of the same
    height and half-height width: twice the time the error spends above half its peak. A low tail,
    such as the settling of the one-LSB step itself, then does not stretch it."""
    points = 2000
    initial = steady(time, v_diff, edge - 2 * period, period, points)
    final = steady(time, v_diff, edge + 2 * period, period, points)
    grid = np.arange(int(round(WINDOW / period * points))) * (period / points)
    reference = np.where(grid < t_pd, np.resize(initial, len(grid)), np.resize(final, len(grid)))
    error = np.interp(edge + grid, time, v_diff) - reference
    peak_index = int(np.argmax(np.abs(error)))
    height = abs(error[peak_index])
    if height == 0:
        raise MeasurementError("the output equals its steady waveforms exactly: not a simulation")
    impulse = 2 * np.count_nonzero(np.abs(error) >= 0.5 * height) * (period / points)
    return height, 0.5 * height * impulse, impulse


# finger currents of unary cell 31, which turns on at 511 to 512: P side turning on, N side turning
# off, short finger first; and of the 1 LSB cell (binary cell 63), which turns off there
FINGERS = ("i_pa", "i_pb", "i_na", "i_nb")
LSB_FINGERS = ("i_lsb_pa", "i_lsb_pb", "i_lsb_na", "i_lsb_nb")


def least_current(fingers, names, edge_up, edge_down, period):
    """Least summed switch current of one cell through both mid-code transitions, in % of its steady
    current. Each transition must move the P side's share by more than half the cell's current within
    the period after its edge, and have finished by the end of that period, or there is no figure."""
    time = fingers["time"]
    p_side = fingers[names[0]] + fingers[names[1]]
    total = p_side + fingers[names[2]] + fingers[names[3]]
    steady = mean_over(time, total, edge_up + 2 * period, edge_up + 4 * period)
    if abs(steady) < 1e-9:
        raise MeasurementError("the switching cell carries no current")
    least = []
    for edge in (edge_up, edge_down):
        inside = (time >= edge) & (time <= edge + period)
        if not np.any(inside):
            raise MeasurementError("the finger record does not hold the transitions")
        before = mean_over(time, p_side, edge - 0.5 * period, edge)
        end = mean_over(time, p_side, edge + 0.75 * period, edge + period)
        later = mean_over(time, p_side, edge + 2 * period, edge + 3 * period)
        if abs(end - before) < 0.5 * abs(steady):
            raise MeasurementError(f"the cell does not switch in the period after the edge at "
                                   f"{edge * 1e9:.3f} ns")
        if abs(later - end) > 0.1 * abs(steady):
            raise MeasurementError(f"the cell's switching after the edge at {edge * 1e9:.3f} ns has not "
                                   f"finished within the period")
        least.append(float(np.min(total[inside] / steady)))
    return 100 * min(least)


def common_node_dip(time, v_com, edges, period):
    """Largest fall of a cell's common node below its level in the period before each edge, within the
    period after it, in V."""
    dips = []
    for edge in edges:
        inside = (time >= edge) & (time <= edge + period)
        if not np.any(inside):
            raise MeasurementError("the record does not hold the transitions of the common node")
        level = mean_over(time, v_com, edge - period, edge)
        dips.append(level - float(np.min(v_com[inside])))
    return max(dips)


def measure(path, fingers_path=None):
    rails = tuple(f"v_{rail}" for rail in supply.RAILS)
    record = read_record(path, ["v_diff", "v_clk"], PROBES + GATES + rails)
    time, v_diff = record["time"], record["v_diff"]
    edges, period = clock_edges(record, path)
    pattern = patterns.GLITCH

    def edge_of(index):
        number = patterns.switch_edge(index)
        if number >= len(edges):
            raise MeasurementError(f"{path}: the record ends before clock edge {number}")
        return edges[number]

    full = patterns.first_index(pattern, patterns.FULL_SCALE)
    mid_up = patterns.first_index(pattern, 512, full)
    mid_down = patterns.first_index(pattern, 511, mid_up)
    full_step = mean_over(time, v_diff, edge_of(full) + 2 * period, edge_of(full) + 4 * period) \
        - mean_over(time, v_diff, edge_of(full) - period, edge_of(full))
    if full_step <= -0.01:
        raise MeasurementError(f"{path}: reversed output polarity, code 0 to 1023 moves v_diff by "
                               f"{full_step * 1e3:.2f} mV")
    if full_step < 0.01:
        raise MeasurementError(f"{path}: no full-scale step ({full_step * 1e3:.2f} mV)")
    t_pd, v_zero, v_full = step_delay(time, v_diff, edge_of(full), period)
    if t_pd >= WINDOW:
        raise MeasurementError(f"{path}: the propagation delay {t_pd * 1e9:.3f} ns reaches the "
                               f"{WINDOW * 1e9:g} ns window")
    lsb = (v_full - v_zero) / patterns.FULL_SCALE
    figures = {"t_pd_ns": t_pd * 1e9, "fs_step_mv": (v_full - v_zero) * 1e3}
    area_up, v511, v512 = glitch_area(time, v_diff, edge_of(mid_up), period, t_pd)
    area_down, v512_back, v511_back = glitch_area(time, v_diff, edge_of(mid_down), period, t_pd)
    step_up = (v512 - v511) / lsb
    step_down = (v511_back - v512_back) / lsb
    if not 0.5 <= step_up <= 1.5:
        raise MeasurementError(f"{path}: the 511 to 512 step is {step_up:.2f} LSB, not 0.5 to 1.5 up")
    if not -1.5 <= step_down <= -0.5:
        raise MeasurementError(f"{path}: the 512 to 511 step is {step_down:.2f} LSB, not 0.5 to 1.5 down")
    figures["glitch_pvs"] = abs(area_up) * 1e12
    figures["glitch_signed_pvs"] = area_up * 1e12
    figures["reverse_glitch_pvs"] = abs(area_down) * 1e12
    figures["mid_step_lsb"] = step_up
    height, energy, impulse = peak_and_energy(time, v_diff, edge_of(mid_up), period, t_pd)
    figures["peak_mv"] = height * 1e3
    figures["energy_pvs"] = energy * 1e12
    figures["impulse_ps"] = impulse * 1e12
    height, energy, _ = peak_and_energy(time, v_diff, edge_of(mid_down), period, t_pd)
    figures["reverse_peak_mv"] = height * 1e3
    figures["reverse_energy_pvs"] = energy * 1e12
    hold = (edge_of(mid_up) + 2 * period, edge_of(mid_up) + 4 * period)
    for name in PROBES:
        if name in record:
            figures[f"{name[2:]}_v"] = mean_over(time, record[name], *hold)
    if "v_com" in record and "v_src" in record:
        figures["cascode_vsd_v"] = figures["src_v"] - figures["com_v"]
    if "v_src" in record and "v_vdda" in record:
        figures["source_vsd_v"] = figures["vdda_v"] - figures["src_v"]

    # least cascode V_SD over the whole pattern, and the supplies
    run = (edge_of(0), time[-1])
    if "v_com" in record and "v_src" in record:
        inside = (time >= run[0]) & (time <= run[1])
        figures["cascode_vsd_min_v"] = float(np.min(record["v_src"][inside] - record["v_com"][inside]))
    if all(name in record for name in rails):
        figures.update(supply.ripple(record, *run))
    if "v_com" in record:
        figures["com_dip_mv"] = 1e3 * common_node_dip(time, record["v_com"], (edge_of(mid_up), edge_of(mid_down)),
                                                      period)
    if all(name in record for name in GATES):
        figures["crossing_v"] = crossing_voltage(time, record["v_gp"], record["v_gn"], edge_of(mid_up), period)
    if fingers_path:
        fingers = read_record(fingers_path, [*FINGERS, *LSB_FINGERS, "v_com_lsb"])
        times = finger_times(fingers["time"], [fingers[name] for name in FINGERS], edge_of(mid_up), period)
        for name, value in zip(FINGERS, times):
            figures[f"{name}_half_ps"] = value * 1e12
        figures["stagger_on_ps"] = (times[1] - times[0]) * 1e12
        figures["stagger_off_ps"] = (times[3] - times[2]) * 1e12
        transitions = (edge_of(mid_up), edge_of(mid_down))
        figures["cell_current_min_pct"] = least_current(fingers, FINGERS, *transitions, period)
        figures["lsb_cell_current_min_pct"] = least_current(fingers, LSB_FINGERS, *transitions, period)
        figures["lsb_com_dip_mv"] = 1e3 * common_node_dip(fingers["time"], fingers["v_com_lsb"], transitions,
                                                          period)
    return figures


def main(argv=None):
    def post(path, *fingers):
        return measure(path, *[record_path(name) for name in fingers])

    return run_post(post, "glitch.txt", "glitch", sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
