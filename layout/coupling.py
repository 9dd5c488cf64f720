#!/usr/bin/env python3
"""Gate-to-output coupling of an extracted array, P side against N side. Usage: coupling.py NETLIST"""

import argparse
import re
from collections import defaultdict

TOLERANCE = 0.02        # relative
FLOOR_FF = 0.02         # absolute, for the small couplings


def capacitors(path):
    """{(net, net): fF} summed over every plain capacitor line."""
    pairs = defaultdict(float)
    for line in open(path):
        words = line.split("$")[0].split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        value = re.fullmatch(r"([0-9.eE+-]+)([fp]?)", words[3].lower())
        if not value:
            continue
        farads = float(value.group(1)) * {"": 1.0, "f": 1e-15, "p": 1e-12}[value.group(2)]
        # a piece of a net in an RC netlist (NET__labelN...) counts as its net
        pairs[tuple(sorted(node.split("__label")[0] for node in words[1:3]))] += farads * 1e15
    return pairs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--cells", action="store_true", help="print every cell")
    args = parser.parse_args()
    pairs = capacitors(args.netlist)

    def between(a, b):
        return pairs.get(tuple(sorted((a, b))), 0.0)

    totals = defaultdict(float)
    for (a, b), value in pairs.items():
        totals[a] += value
        totals[b] += value
    cells = sorted({int(net[2:]) for pair in pairs for net in pair if re.fullmatch(r"G[PN]\d+", net)})
    substrate = next((net for pair in pairs for net in pair if "substrate" in net.lower()), "0")

    # sums over the cells
    sums = defaultdict(float)
    worst = []
    for k in cells:
        own_p, own_n = between(f"GP{k}", "IOUTP"), between(f"GN{k}", "IOUTN")
        cross_p, cross_n = between(f"GP{k}", "IOUTN"), between(f"GN{k}", "IOUTP")
        sums["GPk to IOUTP"] += own_p
        sums["GNk to IOUTN"] += own_n
        sums["GPk to IOUTN"] += cross_p
        sums["GNk to IOUTP"] += cross_n
        sums["com to IOUTP"] += between(f"com{k}", "IOUTP")
        sums["com to IOUTN"] += between(f"com{k}", "IOUTN")
        # common-mode charge of one flip, per volt of gate swing
        kick = (own_p - cross_n) + (cross_p - own_n)
        for name, a, b in (("own", own_p, own_n), ("cross", cross_p, cross_n)):
            excess = max(0.0, abs(a - b) - FLOOR_FF)
            ratio = abs(a - b) / max(a, b, 1e-9)
            worst.append((ratio if excess > 0 else 0.0, ratio, k, name, a, b, kick))
        if args.cells:
            print(f"cell {k:2d}  GP-P {own_p:7.3f}  GN-N {own_n:7.3f}  GP-N {cross_p:7.3f}  GN-P {cross_n:7.3f}"
                  f"  kick {kick:+7.3f} fF")
    sums["IOUTP to substrate"] = between("IOUTP", substrate)
    sums["IOUTN to substrate"] = between("IOUTN", substrate)

    print(f"{'pair':<22}{'fF':>9}")
    for name, value in sums.items():
        print(f"{name:<22}{value:9.2f}")
    for a, b in (("GPk to IOUTP", "GNk to IOUTN"), ("GPk to IOUTN", "GNk to IOUTP"),
                 ("com to IOUTP", "com to IOUTN"), ("IOUTP to substrate", "IOUTN to substrate")):
        print(f"{a} against {b}: {100 * (sums[a] - sums[b]) / max(sums[b], 1e-9):+.2f} %")

    failing = [row for row in worst if row[0] > TOLERANCE]
    row = max(worst, key=lambda one: one[1])
    print(f"worst cell ratio: cell {row[2]} {row[3]}, {row[4]:.3f} against {row[5]:.3f} fF, {100 * row[1]:.2f} %")
    print(f"cells beyond {100 * TOLERANCE:g} % and {FLOOR_FF} fF: {len(failing)}")
    kicks = [row[6] for row in worst[::2]]
    print(f"common-mode kick per cell, fF: {min(kicks):+.3f} to {max(kicks):+.3f}, sum {sum(kicks):+.2f}")

    # line totals
    lines = {net: totals[net] for net in totals if re.fullmatch(r"G[PN]\d+", net)}
    low, high = min(lines, key=lines.get), max(lines, key=lines.get)
    print(f"gate lines: {lines[low]:.1f} fF ({low}) to {lines[high]:.1f} fF ({high}), mean {sum(lines.values()) / len(lines):.1f}")
    middle = cells[len(cells) - 4 - 1] // 2 if len(cells) > 4 else cells[0]
    for net in [f"GP{middle}", f"GN{middle}"] + [f"G{side}{k}" for side in "PN" for k in cells[-4:]]:
        print(f"{net} {lines.get(net, 0.0):.1f}")
    for net in ("IOUTP", "IOUTN", f"com{middle}", f"src{middle}"):
        print(f"{net} {totals.get(net, 0.0):.1f}")
    print(f"IOUTP against IOUTN: {100 * (totals['IOUTP'] - totals['IOUTN']) / totals['IOUTN']:+.2f} %")


if __name__ == "__main__":
    main()
