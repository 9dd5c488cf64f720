#!/usr/bin/env python3
"""Rewrite Magic's extracted array with one device per parallel group and the switch wells' junction.

Magic's RC netlist splits every net into pieces named NET__labelNxtM (device terminals) and NET__labelNxnM
(inner nodes) joined by resistors. The merged netlist keeps the resistance of the nets that carry DC
current: the supply, the outputs and the source lanes (KEEP_RESISTANCE), as stars of DC-equivalent
resistors (STAR, star_reduce), or with --full as extracted. Every other
net (gates, bias lines, common nodes) becomes one node again, as in a capacitance-only extraction, and its
capacitors move with it.

Fingers merge when they are one drawn device: same model, gate net, bulk net and L, and joined through a
shared drain or source strip, whose pieces become one node. A cell's source quarters, whose drain and
source are both star nets, merge into one device that takes the mean drop of its fingers. With --full,
only the fingers of one drawn device merge.
"""

import argparse
import re
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import numpy as np

MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)
SIZES = ("w", "l", "ng", "m", "as", "ad", "ps", "pd")
NWELL = (31, 0)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)

# Switch well to substrate, small-signal at 125 C and 0.4 V of reverse bias, the lowest common-node
# voltage of the four corners (ff_hot), so the largest of them (runs/array_extracted.md). Area from
# dsub_2kv_mod in sg13g2_esd.lib, the NWell-to-substrate diode of the kit's ESD cells. Edge from
# doutcaparea_mod of ddnwpsub in diodes.lib, the isolation box's NWell-to-substrate diode, since the
# ESD model has no edge term.
JUNCTION_BIAS_V = 0.4
JUNCTION_TEMP_C = 125
AREA_F_PER_UM2 = 73.5e-18
EDGE_F_PER_UM = 432e-18

# nets whose resistance is kept: the supply, the outputs and the source lanes from the sources to their cascode
KEEP_RESISTANCE = re.compile(r"VDD|IOUTP|IOUTN|src\d+")

# Nets whose resistor network is reduced to a star: one resistor from the net's root to each terminal
# of a device that carries the net's DC current, set so that the terminal has the DC voltage that the
# whole network gives it when those devices draw in proportion to their width. The sources draw their
# current whatever the code (the switches only steer it), so on the supply and the source lanes this
# holds at every code; a few per cent of mismatch moves a drop of 150 uV by a few uV. On an output it
# holds at full scale on that side, when every switch on it conducts; at other codes its drains are a
# few mV apart at most, against the megaohms of a cell's output. The networks hold nearly all of the
# netlist's nodes, and every whole-DAC transient would solve them at every timepoint.
STAR = re.compile(r"VDD|IOUTP|IOUTN|src\d+")


def carries(words, net):
    """Whether the device line (split) draws the DC current of a STAR net: a source on the supply or a
    lane, a switch on an output."""
    if net in ("IOUTP", "IOUTN"):
        return bool(re.fullmatch(r"G[PN]\d+", base(words[2])))
    return base(words[2]) == "VBP"

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match[1]) * (1e6 if match[2] == "meg" else SI[match[2]])


def cards(path):
    """The lines of a SPICE file with continuations joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def mos(line):
    """(name, [d, g, s, b], model, {key: text}) of a MOS instance line, or None."""
    words = line.split("$")[0].split()
    if len(words) < 6 or words[0][0] not in "Xx" or not MOS.fullmatch(words[5]):
        return None
    values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    return words[0], words[1:5], words[5], {key.lower(): text for key, text in values.items()}


def base(node):
    """The net a piece of Magic's RC netlist belongs to."""
    return node.split("__label")[0]


def group_key(nodes, model, values):
    drain, gate, source, bulk = (base(node).lower() for node in nodes)
    return model.lower(), frozenset((drain, source)), gate, bulk, round(value(values["l"]) * 1e9)


def schematic_groups(path):
    """{group key: [(name, drain, source)]} of the schematic's devices, so that a merged device faces the same
    way and, where it stands for one schematic device, keeps that device's name for probes."""
    groups = defaultdict(list)
    for line in cards(path) if path else []:
        found = mos(line)
        if found:
            name, nodes, model, values = found
            groups[group_key(nodes, model, values)].append((name, nodes[0], nodes[2]))
    return groups


class Nodes:
    """Union-find over node names, with the representative a node keeps in the written netlist."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, one, other):
        one, other = self.find(one), self.find(other)
        if one != other:
            # the pin node (the plain net name) or the smaller name stands for both
            keep, drop = sorted((one, other), key=lambda name: (str(name) != base(str(name)), str(name)))
            self.parent[drop] = keep


def merge(lines, schematic, star=False):
    """(merged device lines, other lines, counts, pieces) of the extracted subcircuit's body.

    With star, the strips of a STAR net are not joined: a merged device takes its first finger's piece,
    and pieces maps that node to [(piece, width)] of all its fingers, for star_reduce."""
    nodes = Nodes()
    fingers, others = [], []
    dummies = 0
    for line in lines:
        found = mos(line)
        if not found:
            others.append(line)
            continue
        _, terminals, model, values = found
        if len({base(node).lower() for node in terminals}) == 1:
            dummies += 1
            continue
        fingers.append((terminals, model, values))

    # nets without kept resistance, and every bulk, become their pin node
    for line in others:
        words = line.split()
        if words and words[0][0] in "RrCc":
            for node in words[1:3]:
                if not KEEP_RESISTANCE.fullmatch(base(node)):
                    nodes.join(base(node), node)
    for terminals, _, _ in fingers:
        for node in terminals:
            if not KEEP_RESISTANCE.fullmatch(base(node)):
                nodes.join(base(node), node)

    # one drawn device: fingers of one group that share a drain or source strip. With star, a device
    # whose drain and source are both STAR nets (a cell's sources) merges with its whole group, since
    # every piece of those nets becomes a star terminal whose drop the merged device takes as a mean.
    owner = Nodes()
    for index, (terminals, model, values) in enumerate(fingers):
        key = group_key(terminals, model, values)
        if star and all(STAR.fullmatch(base(node)) for node in (terminals[0], terminals[2])):
            owner.join(("finger", index), key)
            continue
        for node in (terminals[0], terminals[2]):
            owner.join(("finger", index), (key, node))
    devices = defaultdict(list)
    for index, finger in enumerate(fingers):
        devices[owner.find(("finger", index))].append(finger)
    pieces = {}
    for group in devices.values():
        strips = defaultdict(list)
        for terminals, _, values in group:
            for node in (terminals[0], terminals[2]):
                strips[base(node)].append((node, value(values["w"]) * int(value(values.get("m", "1")))))
        for net, found in strips.items():
            if star and STAR.fullmatch(net):
                pieces[found[0][0]] = found
                continue
            for node, _ in found[1:]:
                nodes.join(found[0][0], node)

    per_key = defaultdict(int)
    for group in devices.values():
        per_key[group_key(*group[0])] += 1
    written = []
    for group in devices.values():
        terminals, model, values = group[0]
        key = group_key(terminals, model, values)
        width = sum(value(one["w"]) * int(value(one.get("m", "1"))) for _, _, one in group)
        count = sum(int(value(one.get("ng", "1"))) * int(value(one.get("m", "1"))) for _, _, one in group)
        node_of = {base(node): nodes.find(node) for node in (terminals[0], terminals[2])}
        if key in schematic:
            _, drain, source = schematic[key][0]
            drain, source = node_of[base(drain)] if base(drain) in node_of else drain, \
                node_of[base(source)] if base(source) in node_of else source
        else:
            facing = defaultdict(int)
            for one, _, _ in group:
                facing[(nodes.find(one[0]), nodes.find(one[2]))] += 1
            drain, source = max(facing, key=facing.get)
        rest = " ".join(f"{name}={text}" for name, text in values.items() if name not in SIZES)
        name = schematic[key][0][0] if len(schematic.get(key, ())) == 1 and per_key[key] == 1 else ""
        written.append((name, drain, nodes.find(terminals[1]), source, nodes.find(terminals[3]), model,
                        f"w={width * 1e6:.6g}u l={values['l']} ng={count}", rest))
    written.sort(key=lambda one: [part.lower() for part in one[1:5]] + [one[6]])
    text = [" ".join(part for part in (device[0] or f"X{n}", *device[1:]) if part) for n, device in enumerate(written)]

    # resistors and capacitors on the joined nodes; a resistor or capacitor within one node goes
    kept, resistors = [], 0
    for line in others:
        words = line.split()
        if words and words[0][0] in "RrCc" and len(words) >= 4:
            one, other = nodes.find(words[1]), nodes.find(words[2])
            if one == other:
                continue
            resistors += words[0][0] in "Rr"
            kept.append(" ".join([words[0], one, other, *words[3:]]))
        else:
            kept.append(line)
    counts = {"fingers": len(fingers), "dummies": dummies, "devices": len(written), "resistors": resistors}
    return text, kept, counts, pieces




def solve_grounded(count, edges, root, sinks):
    """Node voltages of a resistor network with node root at 0 V and currents sinks[node] drawn from it
    (conjugate gradients with a diagonal preconditioner). edges: [(node, node, ohms)] by index."""
    one = np.array([edge[0] for edge in edges], dtype=int)
    other = np.array([edge[1] for edge in edges], dtype=int)
    conductance = 1.0 / np.array([edge[2] for edge in edges])
    diagonal = np.zeros(count)
    np.add.at(diagonal, one, conductance)
    np.add.at(diagonal, other, conductance)
    diagonal[root] = 1.0

    def apply(voltage):
        flow = conductance * (voltage[one] - voltage[other])
        result = np.zeros(count)
        np.add.at(result, one, flow)
        np.add.at(result, other, -flow)
        result[root] = voltage[root]
        return result

    rhs = np.zeros(count)
    for node, current in sinks.items():
        rhs[node] -= current
    voltage = np.zeros(count)
    residual = rhs - apply(voltage)
    step = residual / diagonal
    rz = residual @ step
    for _ in range(20 * count + 1000):
        if np.linalg.norm(residual) <= 1e-13 * np.linalg.norm(rhs):
            return voltage
        product = apply(step)
        alpha = rz / (step @ product)
        voltage += alpha * step
        residual -= alpha * product
        z = residual / diagonal
        rz, previous = residual @ z, rz
        step = z + rz / previous * step
    raise SystemExit("the supply network's voltages did not converge")


def star_reduce(devices, others, pieces):
    """Replace the resistor network of each STAR net by a star from its root: the pin for the supply and
    the outputs, the cascode's source for a source lane. Each merged source device's terminal on the net gets the
    width-weighted mean voltage of its fingers' pieces, since its fingers draw in parallel.
    Returns (device lines, other lines, star resistor count)."""
    parsed = [line.split() for line in devices]
    networks = defaultdict(list)
    rest = []
    for line in others:
        words = line.split()
        if words and words[0][0] in "Rr" and STAR.fullmatch(base(words[1])) and base(words[1]) == base(words[2]):
            networks[base(words[1])].append((words[1], words[2], value(words[3])))
        else:
            rest.append(line)
    rename, stars = {}, []
    for net, resistors in networks.items():
        roots = [words[3] for words in parsed if base(words[3]) == net and base(words[2]) == "VBC"]
        root = roots[0] if net.startswith("src") else net
        terminals = {}
        for words in parsed:
            if carries(words, net):
                for node in (words[1], words[3]):
                    if base(node) == net:
                        terminals[node] = pieces.get(node, [(node, 1.0)])
        sinks = defaultdict(float)
        for found in terminals.values():
            for piece, width in found:
                sinks[piece] += width
        names = sorted({node for resistor in resistors for node in resistor[:2]} | set(sinks) | {root})
        index = {name: n for n, name in enumerate(names)}
        voltage = solve_grounded(len(names), [(index[a], index[b], r) for a, b, r in resistors], index[root],
                                 {index[node]: current for node, current in sinks.items()})
        # the root takes the net's own name, which the benches probe
        for name in names:
            if name not in terminals:
                rename[name] = net
        for n, (node, found) in enumerate(sorted(terminals.items())):
            width = sum(one for _, one in found)
            drop = -sum(voltage[index[piece]] * one for piece, one in found) / width
            if drop <= 0:
                raise SystemExit(f"{node} has no path to {root}")
            stars.append(f"Rstar_{net}_{n} {net} {node} {drop / width:.6g}")

    def renamed(line):
        words = line.split()
        if words and words[0][0] in "RrCcXx":
            count = 5 if words[0][0] in "Xx" else 3
            words[1:count] = [rename.get(node, node) for node in words[1:count]]
            if words[0][0] in "Cc" and words[1] == words[2]:
                return None
            return " ".join(words)
        return line

    devices = [renamed(line) for line in devices]
    rest = [one for one in (renamed(line) for line in rest) if one is not None]
    return devices, stars + rest, len(stars)


def combine_parallel(others):
    """Each set of capacitors, and each set of resistors, between one pair of nodes as one element, which
    changes nothing in the circuit and saves the simulator some 15,000 elements."""
    capacitance, conductance, names, rest = defaultdict(float), defaultdict(float), {}, []
    for line in others:
        words = line.split()
        if words and words[0][0] in "RrCc" and len(words) == 4:
            pair = (words[0][0].upper(), *sorted(words[1:3]))
            names.setdefault(pair, words[0])
            if pair[0] == "C":
                capacitance[pair] += value(words[3])
            else:
                conductance[pair] += 1 / value(words[3])
        else:
            rest.append(line)
    lines = [f"{names[pair]} {pair[1]} {pair[2]} {1 / total:.6g}" for pair, total in conductance.items()]
    lines += [f"{names[pair]} {pair[1]} {pair[2]} {total:.6g}" for pair, total in capacitance.items()]
    return lines + rest


def switch_wells(gds, cell):
    """{com net: (area um^2, perimeter um)} of the NWell island that each com{k} label's wiring reaches down into."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    scale = layout.dbu
    wells = db.Region(top.begin_shapes_rec(layout.layer(*NWELL)))
    wells.merge()
    metal = db.Region(top.begin_shapes_rec(layout.layer(*METAL2)))
    metal.merge()

    found = {}
    shapes = top.begin_shapes_rec(layout.layer(*METAL2_LABEL))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and re.fullmatch(r"com\d+", shape.text_string):
            at = shapes.trans() * db.Point(shape.text.x, shape.text.y)
            spot = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
            wire = metal.interacting(spot)
            # The com wire ends on the island's ntap bus, so its lowest point lies in the island.
            bottom = min(polygon.bbox().bottom for polygon in wire.each())
            probe = db.Region(db.Box(at.x - 1, bottom + 20, at.x + 1, bottom + 22))
            island = list(wells.interacting(probe).each())
            if len(island) != 1:
                raise SystemExit(f"{gds}: {shape.text_string} reaches {len(island)} NWell islands")
            polygon = island[0]
            found[shape.text_string] = (polygon.area() * scale * scale, polygon.perimeter() * scale)
        shapes.next()
    return found


def junction_lines(wells, substrate):
    lines = [
        "* switch wells to substrate",
        "* Estimate: the extraction holds no NWell junction. Each com net gets its island's area at",
        f"* {AREA_F_PER_UM2 * 1e18:g} aF/um^2 (dsub_2kv_mod, sg13g2_esd.lib) and its perimeter at "
        f"{EDGE_F_PER_UM * 1e18:g} aF/um (doutcaparea_mod,",
        f"* diodes.lib), both at {JUNCTION_BIAS_V:g} V of reverse bias and {JUNCTION_TEMP_C} C. It is a plain capacitor "
        "because",
        "* signoff takes no device in an extracted netlist beyond the schematic's.",
    ]
    for net in sorted(wells, key=lambda name: int(name[3:])):
        area, perimeter = wells[net]
        farads = area * AREA_F_PER_UM2 + perimeter * EDGE_F_PER_UM
        lines.append(f"Cwell{net[3:]} {net} {substrate} {farads:.4g} $ {area:.4g} um^2, {perimeter:.4g} um")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's netlist, as signoff extract writes it")
    parser.add_argument("gds", help="the drawn cell, for the switch wells")
    parser.add_argument("output")
    parser.add_argument("--schematic", help="netlist whose devices give the drain and source order, and names")
    parser.add_argument("--full", action="store_true",
                        help="keep the whole resistor network of the supply and the source lanes")
    args = parser.parse_args()

    lines = cards(args.extracted)
    start = next(n for n, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(n for n, line in enumerate(lines) if line.lower().startswith(".ends"))
    cell = lines[start].split()[1]
    devices, others, counts, pieces = merge(lines[start + 1:end], schematic_groups(args.schematic), not args.full)
    if not args.full:
        devices, others, counts["stars"] = star_reduce(devices, others, pieces)
    others = combine_parallel(others)
    counts["resistors"] = sum(1 for line in others if line.split() and line.split()[0][0] in "Rr")
    counts["capacitors"] = sum(1 for line in others if line.split() and line.split()[0][0] in "Cc")
    substrate = next((line.split()[1] for line in others if line.lower().startswith("rsubstrate")), "0")
    wells = switch_wells(args.gds, cell)
    nets = {node for line in lines for node in line.split()[1:3]}
    if missing := sorted(set(wells) - nets):
        raise SystemExit(f"{args.extracted} lacks the labelled nets {' '.join(missing)}")

    text = [f"* {cell}: generated by layout/merge_fingers.py from {args.extracted}, do not edit",
            *[line for line in lines[1:start] if not line.startswith("*")],
            lines[start], *devices, *[line for line in others if line.strip()], *junction_lines(wells, substrate),
            lines[end], ""]
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(text))
    print(f"{cell}: {counts['fingers'] + counts['dummies']} MOS read, {counts['dummies']} shorted dropped, "
          f"{counts['devices']} written, {counts['resistors']} resistors and {counts['capacitors']} capacitors; "
          f"{len(wells)} switch wells")


if __name__ == "__main__":
    main()
