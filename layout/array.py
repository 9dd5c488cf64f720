#!/usr/bin/env python3
"""Draw dac_array and dac_array_eqf with the kit's PCells. Run from the repository root with $PYTHON_EXE."""

import argparse
import importlib.util
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# grid and rule-driven spacings, um
GRID = 0.005
VIA = 0.19
PAD = 0.4
TRACK = 0.42
CHANNEL_TRACK = 0.5
WELL_GAP = 1.8
WELL_ENCLOSURE = 0.31
TAP_ENCLOSURE = 0.24

# switch block floorplan, um
MODULE_COLUMNS = 10
MODULE_WIDTH = 17.08
OUTPUT_INDEX = 1                # midpoint of the upper half's drain via, right of the centre
IOUT_WIDTH = 0.5                # carries the 0.63 mA of ten cells into the trunk
TRUNK_MARGIN = 12.0             # from the block edge to each output trunk
# A source lane's resistance lowers its source's V_SD by the cell current times it, about 0.02 % of
# the cell current per mV. With 0.2 um Metal4 lanes and the channel tracks in thermometer order, the
# lanes of the last cells were longer and the systematic INL was 0.15 LSB (runs/array_grid.md).
SOURCE_LANE_WIDTH = 0.9


def snap(value):
    return round(value / GRID) * GRID


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_array_netlist", ROOT / "layout" / "gen_array_netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def value_um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    number = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text)
    return float(number.group(1)) * scale.get(number.group(2), 1e6)


def parse_devices(text):
    """{instance: (nets, w, l, ng)} for every MOS line of a generated netlist."""
    devices = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("XM") or "sg13_lv_pmos" not in words:
            continue
        values = dict(word.split("=") for word in words[6:] if "=" in word)
        devices[words[0]] = (words[1:5], value_um(values["w"]), value_um(values["l"]), int(values.get("ng", "1")))
    return devices


def schematic_without_wire_loads(text):
    """The generated netlist without its cparasitic lines, since extraction stands in for them."""
    lines = [line for line in text.splitlines() if "cparasitic" not in line.split("$")[0].split()]
    return "\n".join(lines) + "\n"


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.devices = {}
        self.transform = pya.DTrans()

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(pya.DBox(x1, y1, x2, y2).transformed(self.transform))

    def hwire(self, layer, x1, x2, y, width=0.2):
        x1, x2 = sorted((x1, x2))
        if x2 - x1 < 0.8:
            x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=0.2):
        y1, y2 = sorted((y1, y2))
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, lower, upper, pads=True):
        """Vias from metal lower to metal upper (1 = Metal1) at one point, with pads on the metals between."""
        for level in range(lower, upper):
            self.rect(VIAS[level - 1], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        for level in range(lower + 1, upper) if pads else ():
            self.rect(METALS[level - 1], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def implant(self, group):
        """pSD over a row of placed devices, so that the gaps between their own pSD boxes close."""
        self.rect("pSD", min(one.left for one in group) - 0.18, min(one.bottom for one in group) - 0.3,
                  max(one.right for one in group) + 0.18, max(one.top for one in group) + 0.3)

    def m1_pad(self, x, y):
        self.rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)

    def label(self, layer, text, x, y, pin=False):
        number, _ = LAYERS[layer]
        purpose = 2 if pin else 25
        if pin:
            self.top.shapes(self.layout.layer(number, 2)).insert(pya.DBox(snap(x) - 0.1, snap(y) - 0.1,
                                                                          snap(x) + 0.1, snap(y) + 0.1))
        self.top.shapes(self.layout.layer(number, purpose)).insert(pya.DText(text, snap(x), snap(y)))

    def device(self, w, l, ng):
        key = (w, l, ng)
        if key not in self.devices:
            params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
            cell = self.layout.create_cell("pmos", "SG13_dev", params)
            self.devices[key] = Device(self, cell, ng)
        return self.devices[key]


class Device:
    """A PCell variant with the positions its wiring needs: active size, strip and gate centres."""

    def __init__(self, drawing, cell, ng):
        self.cell = cell
        active = [shape.dbox for shape in cell.shapes(drawing.index["Activ"]).each()]
        box = max(active, key=lambda one: one.area())
        self.width, self.height = box.width(), box.height()
        strips = {round(shape.dbox.center().x, 3) for shape in cell.shapes(drawing.index["Metal1"]).each()}
        gates = {(round(shape.dbox.left, 3), round(shape.dbox.right, 3))
                 for shape in cell.shapes(drawing.index["GatPoly"]).each()}
        self.strips = sorted(strips)
        self.gates = sorted(gates)
        assert len(self.strips) == ng + 1 and len(self.gates) == ng, (cell.name, self.strips, self.gates)


class Placed:
    """A device placed with its active's lower left corner at (x, y)."""

    def __init__(self, drawing, device, x, y):
        self.drawing, self.device, self.x, self.y = drawing, device, snap(x), snap(y)
        placement = drawing.transform * pya.DTrans(self.x, self.y)
        drawing.top.insert(pya.DCellInstArray(device.cell.cell_index(), placement))

    @property
    def left(self):
        return self.x

    @property
    def right(self):
        return self.x + self.device.width

    @property
    def bottom(self):
        return self.y

    @property
    def top(self):
        return self.y + self.device.height

    def strips(self, parity):
        """Strip centres: parity 0 for the even strips (source side), 1 for the odd ones."""
        return [self.x + x for index, x in enumerate(self.device.strips) if index % 2 == parity]

    def gate_bar(self, above):
        """Join the gate fingers with poly beyond the active and contact them. Returns the Metal1 pad's centre y."""
        d = self.drawing
        gates = [(self.x + left, self.x + right) for left, right in self.device.gates]
        if above:
            y1, y2, centre = self.top + 0.15, self.top + 0.55, self.top + 0.36
        else:
            y1, y2, centre = self.bottom - 0.55, self.bottom - 0.15, self.bottom - 0.36
        d.rect("GatPoly", gates[0][0] - 0.1, y1, gates[-1][1] + 0.1, y2)
        for left, right in gates:
            middle = (left + right) / 2
            d.rect("Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
        first, last = (gates[0][0] + gates[0][1]) / 2, (gates[-1][0] + gates[-1][1]) / 2
        x1, x2 = first - 0.13, last + 0.13
        if x2 - x1 < 0.4:
            x1, x2 = (x1 + x2) / 2 - 0.2, (x1 + x2) / 2 + 0.2
        d.rect("Metal1", x1, centre - 0.13, x2, centre + 0.13)
        return centre, x1, x2

    def strip_to(self, parity, y):
        """Extend the strips of one parity in Metal1 from the active edge to y."""
        edge = self.top if y > self.top else self.bottom
        for x in self.strips(parity):
            self.drawing.vwire("Metal1", x, edge, y, 0.16)

    def strips_to_track(self, parity, y):
        """Via1 from the strips of one parity up to a Metal2 line at y. Returns the strip centres."""
        xs = self.strips(parity)
        for x in xs:
            self.drawing.m1_pad(x, y)
            self.drawing.via(x, y, 1, 2)
        return xs


def ntap(drawing, x1, y1, x2, y2):
    """An NWell tie: N+ active with a row or column of contacts under Metal1."""
    drawing.rect("Activ", x1, y1, x2, y2)
    drawing.rect("Metal1", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = max(1, int((length - 0.3) // 0.5) + 1)
    start = ((x1 if horizontal else y1) + (length - 0.5 * (count - 1)) / 2)
    for index in range(count):
        along = start + 0.5 * index
        cx, cy = (along, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, along)
        drawing.rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def draw(name, devices, gen):
    d = Drawing(name)
    unary = gen.UNARY_CELLS
    weights = gen.BINARY_WEIGHTS
    cells = list(range(unary + len(weights)))
    side = math.ceil(math.sqrt(unary + 1))     # quadrant side: unary positions plus one for the binary cells
    grid = 2 * side
    assert side * side - 1 >= unary

    # source array
    quarter = d.device(*devices["XMS0a"][1:])
    slot_x = snap(quarter.width + 0.6)
    row_y = snap(quarter.height + 1.9)
    assert quarter.height >= 0.3 + TRACK * (side - 1) + 0.26, "source finger too short for the row tracks"
    ring = grid + 2

    def slot_left(column):
        return (column - ring / 2) * slot_x

    def row_base(row):
        return (ring - 1 - row) * row_y

    positions = [(row, column) for row in range(side) for column in range(side)][:-1]
    unary_position = dict(zip(range(unary), positions))
    segments = []      # (net, row, track, x1, x2, strip xs, arrival range)
    placed_source = []

    def place_slot(row, column, names):
        """Place devices of one slot (inner coordinates) centred in the slot; returns Placed list."""
        items = [d.device(*devices[one][1:]) for one in names]
        total = sum(item.width for item in items) + 0.5 * (len(items) - 1)
        assert total <= slot_x - 0.4, f"slot {row},{column} too narrow"
        x = slot_left(column + 1) + (slot_x - total) / 2
        result = []
        for item in items:
            result.append(Placed(d, item, x, row_base(row + 1)))
            x += item.width + 0.5
        return result

    def track_y(row, track):
        return row_base(row + 1) + 0.3 + TRACK * track

    # unary quarters: cell k at (p, c) and its three mirror images
    for k in range(unary):
        p, c = unary_position[k]
        rows, columns = (p, grid - 1 - p), (c, grid - 1 - c)
        quarters = iter("abcd")
        for row in rows:
            xs = []
            for column in columns:
                placed = place_slot(row, column, [f"XMS{k}{next(quarters)}"])[0]
                placed_source.append((placed, False))
                xs += placed.strips(1)
            segments.append((f"src{k}", row, c, min(xs), max(xs), xs, (min(xs), max(xs))))

    # binary sources in the four centre slots
    low, high = side - 1, side
    binary = {weight: unary + index for index, weight in enumerate(weights)}
    assert weights == (1, 2, 4, 8)
    centre_slots = [(low, low, [f"XMS{binary[1]}a", f"XMS{binary[2]}a"]),
                    (low, high, [f"XMS{binary[8]}a"]),
                    (high, low, [f"XMS{binary[8]}b"]),
                    (high, high, [f"XMS{binary[4]}a"])]
    for row, column, names in centre_slots:
        for placed, one in zip(place_slot(row, column, names), names):
            placed_source.append((placed, False))
            k = int(re.match(r"XMS(\d+)", one).group(1))
            xs = placed.strips(1)
            segments.append((f"src{k}", row, side - 1, min(xs), max(xs), xs, (placed.left + 0.25, placed.right - 0.25)))

    # dummy ring
    for row in range(ring):
        for column in range(ring):
            if 0 < row < ring - 1 and 0 < column < ring - 1:
                continue
            x = slot_left(column) + (slot_x - quarter.width) / 2
            placed_source.append((Placed(d, quarter, x, row_base(row)), True))

    rows_by_y = {}
    for placed, _ in placed_source:
        rows_by_y.setdefault(placed.bottom, []).append(placed)
    for group in rows_by_y.values():
        d.implant(group)

    # rows: VDD tie and bar below, gate bar and VBP above
    array_left, array_right = slot_left(0), slot_left(ring)
    for placed, dummy in placed_source:
        centre, x1, x2 = placed.gate_bar(above=True)
        placed.strip_to(0, placed.bottom - 0.5)
        if dummy:
            placed.strip_to(1, placed.bottom - 0.5)
            first = placed.strips(0)[0]
            placed.strip_to(0, centre)
            d.rect("Metal1", first - 0.08, centre - 0.13, x2, centre + 0.13)
        else:
            d.via((x1 + x2) / 2, centre, 1, 2)

    # module block geometry (needed for the departure lanes before the arrivals are chosen)
    columns = MODULE_COLUMNS
    module_rows = math.ceil((unary + len(weights)) / columns)
    module_w = MODULE_WIDTH
    block_left = -columns * module_w / 2

    def module_x0(column):
        return block_left + column * module_w

    def module_centre(column):
        return snap(module_x0(column) + module_w / 2)

    # Each module is point-symmetric about the centre of its switch island, with P and N exchanged:
    # the upper half is drawn once and turned by 180 degrees for the lower half. The gate lines
    # stand on an even pitch at mirror positions about the module centre, the upper half's on the
    # right. Source and output lanes take the midpoints between them, on other metals.
    gate_pitch = module_w / (2 * module_rows)
    assert gate_pitch >= 1.05, "gate lines too dense for the vias between them"

    def upper_is_positive(row):
        return row % 2 == 0

    def lane_offset(row):
        return gate_pitch * (row + 0.5)

    def gate_lane(column, row, positive):
        side = 1 if positive == upper_is_positive(row) else -1
        return module_centre(column) + side * lane_offset(row)

    def midpoint(column, index):
        return module_centre(column) + gate_pitch * index

    # Source lanes come in mirror pairs, so that the Metal4 passing through a module is symmetric.
    # Row 0 shares the output midpoints, because its lanes end above its own island. The outer lane
    # of a pair comes first and reaches the channel, which leaves the arrivals room near the centre.
    def src_lanes(column, row):
        if row == module_rows - 1:
            return [midpoint(column, 0)]
        index = OUTPUT_INDEX if row == 0 else row + 1
        return sorted((midpoint(column, -index), midpoint(column, index)), key=abs, reverse=True)

    # The mid-code cell shares the last row with the binary cells, so that their gate lines meet
    # the same surroundings.
    middle = unary // 2
    placement = [k for k in range(unary) if k != middle]
    full = len(placement) // columns * columns
    rest = placement[full:]
    binary_cells = list(range(unary, unary + len(weights)))
    last_row = rest[:len(rest) // 2] + binary_cells[:2] + [middle] + binary_cells[2:] + rest[len(rest) // 2:]
    assert len(last_row) <= columns and full // columns + 1 == module_rows
    module_of = {k: divmod(index, columns) for index, k in enumerate(placement[:full] + last_row)}
    src_pairs = {k: src_lanes(column, row) for k, (row, column) in module_of.items()}
    departures = {k: lanes[0] for k, lanes in src_pairs.items()}

    # arrivals: one Metal3 line per segment group, away from every departure lane
    taken = set()
    blocked = sorted(departures.values())

    def free(x):
        return all(abs(x - other) >= 0.5 for other in blocked) and all(abs(x - other) >= 0.5 for other in taken)

    groups = {}
    for net, row, track, x1, x2, xs, allowed in segments:
        key = (net, allowed) if net.startswith("src") and int(net[3:]) >= unary else (net, None)
        groups.setdefault(key, []).append((row, track, x1, x2, xs, allowed))
    arrivals = {}
    for key in sorted(groups, key=lambda one: groups[one][0][5][1] - groups[one][0][5][0]):
        lo, hi = groups[key][0][5]
        lo, hi = lo + 0.2, hi - 0.2
        middle = (lo + hi) / 2
        candidates = [snap(0.25 + 0.5 * n) for n in range(int(lo / 0.5) - 2, int(hi / 0.5) + 3)]
        candidates = [x for x in candidates if lo <= x <= hi and free(x)]
        assert candidates, f"no arrival position for {key}"
        x = min(candidates, key=lambda one: (abs(one - middle), one))
        taken.add(x)
        arrivals[key] = x

    # row tracks and their vias to the arrivals
    array_bottom = row_base(ring - 1) - 1.2
    for key, parts in groups.items():
        x = arrivals[key]
        top = -1e9
        for row, track, x1, x2, xs, allowed in parts:
            y = track_y(row, track)
            for strip in xs:
                d.m1_pad(strip, y)
                d.via(strip, y, 1, 2)
            d.hwire("Metal2", min(x1, x) - 0.15, max(x2, x) + 0.15, y)
            d.via(x, y, 2, 3)
            top = max(top, y)
        groups[key] = (parts, top)

    # channel: one Metal2 track for each cell's source net. The last cells of the thermometer order take
    # the top tracks: their Metal3 arrivals are then the shortest, against their Metal4 lanes to the
    # lowest module rows, which are the longest.
    channel_top = array_bottom - 1.0
    nets = {}
    for (net, _), x in arrivals.items():
        nets.setdefault(net, []).append(x)
    order = sorted(nets, key=lambda net: -int(net[3:]))
    channel_y = {net: channel_top - CHANNEL_TRACK * index for index, net in enumerate(order)}
    for key, (parts, top) in groups.items():
        net = key[0]
        d.vwire("Metal3", arrivals[key], top + 0.15, channel_y[net] - 0.15)
        d.via(arrivals[key], channel_y[net], 2, 3)
    for net in order:
        k = int(net[3:])
        xs = nets[net] + [departures[k]]
        d.hwire("Metal2", min(xs) - 0.15, max(xs) + 0.15, channel_y[net])
        d.via(departures[k], channel_y[net], 2, 4)
        d.label("Metal3", net, nets[net][0], channel_y[net] + 0.3)
    block_top = channel_top - CHANNEL_TRACK * len(order) - 1.5

    # module rows
    switches = {k: [devices[f"XM{sidename}{k}{finger}"] for sidename in "PN" for finger in "ab"] for k in cells}
    row_y0 = block_top
    src_bar = {}
    vbc_lines, vdd_lines, iout_rows, taps = [], [], [], []
    for row in range(module_rows):
        members = [k for k, (r, _) in module_of.items() if r == row]
        finger = max(switches[k][0][1] / switches[k][0][3] for k in members)
        cascode_h = max(devices[f"XMC{k}"][1] / devices[f"XMC{k}"][3] for k in members)
        # from the top of the row down: VDD tie, VBC, cascode strip, well gap, upper switches, com bus,
        # lower switches
        tap_top = row_y0 - 0.55
        tap_bottom = tap_top - 0.5
        cascode_top = tap_bottom - 0.85
        cascode_bottom = cascode_top - cascode_h
        well_top = tap_top + TAP_ENCLOSURE + 0.06
        strip_bottom = cascode_bottom - WELL_ENCLOSURE
        upper = strip_bottom - WELL_GAP - 0.05 - WELL_ENCLOSURE - finger / 2
        bus_y = upper - finger / 2 - 0.5
        lower = bus_y - 0.5 - finger / 2
        island_top = upper + finger / 2 + WELL_ENCLOSURE
        island_bottom = lower - finger / 2 - WELL_ENCLOSURE
        # Every other row puts its N switches on top, so each output line meets the same surroundings.
        upper_positive = upper_is_positive(row)
        row_left, row_right = module_x0(0), module_x0(columns)
        d.rect("NWell", row_left + 0.3, strip_bottom, row_right - 0.3, well_top)
        ntap(d, row_left + 0.6, tap_bottom, row_right - 0.6, tap_top)
        vdd_lines.append((row_right - 0.6, (tap_bottom + tap_top) / 2))
        vbc_y = cascode_top + 0.36
        vbc_lines.append(vbc_y)
        d.hwire("Metal2", row_left - 2.0, row_right - 1.0, vbc_y)
        iout_rows.append(((upper, upper_positive), (lower, not upper_positive)))
        taps.append((tap_bottom + tap_top) / 2)

        for k in members:
            _, column = module_of[k]
            centre_x = module_centre(column)
            lane_right = centre_x + lane_offset(row)
            upper_side, lower_side = ("P", "N") if upper_positive else ("N", "P")

            # cascode at the module centre
            cascode = d.device(*devices[f"XMC{k}"][1:])
            placed = Placed(d, cascode, centre_x - cascode.width / 2, cascode_top - cascode.height)
            centre, x1, x2 = placed.gate_bar(above=True)
            d.via((x1 + x2) / 2, centre, 1, 2)
            com_y, src_y = placed.bottom + 0.4, placed.top - 0.4
            com_xs = placed.strips_to_track(1, com_y)
            src_xs = placed.strips_to_track(0, src_y)
            lanes = src_pairs[k]
            d.hwire("Metal2", min(src_xs + lanes) - 0.15, max(src_xs + lanes) + 0.15, src_y)
            for lane in lanes:
                d.via(lane, src_y, 2, 4)
            src_bar[k] = src_y

            # binary dummy gates beside the cascode, the upper half's on the right and mirrored for the lower
            def dummy_half(side):
                names = [f"XMDG{side}{k}{finger_name}" for finger_name in "ab" if f"XMDG{side}{k}{finger_name}" in devices]
                x, group, pads = placed.right + 0.6, [], []
                for one in names:
                    dummy = Placed(d, d.device(*devices[one][1:]), x, cascode_bottom)
                    x = dummy.right + 0.6
                    group.append(dummy)
                    dummy.strip_to(0, tap_bottom)
                    dummy.strip_to(1, tap_bottom)
                    pads.append(dummy.gate_bar(above=False))
                if not group:
                    return placed.right, placed.bottom
                assert x <= centre_x + module_w / 2 - 0.2, f"module {k} too narrow"
                centre = pads[0][0]
                x1, x2 = min(pad[1] for pad in pads), max(pad[2] for pad in pads)
                d.rect("Metal1", x1, centre - 0.13, x2, centre + 0.13)
                via_x = min(max(lane_right, x1 + 0.15), x2 - 0.15)
                d.via(via_x, centre, 1, 2)
                d.hwire("Metal2", min(via_x, lane_right) - 0.15, max(via_x, lane_right) + 0.15, centre)
                d.via(lane_right, centre, 2, 3)
                return max(one.right for one in group), min(one.bottom for one in group)

            reach, low = dummy_half(upper_side)
            d.transform = pya.DTrans(pya.DTrans.M90, pya.DVector(2 * centre_x, 0))
            dummy_half(lower_side)
            d.transform = pya.DTrans()
            d.rect("pSD", 2 * centre_x - reach - 0.18, min(low, placed.bottom) - 0.3, reach + 0.18, placed.top + 0.3)

            # switch island: a tap at each end, the upper side's two fingers, and the same turned round
            upper_devices = [switches[k][index] for index in ((0, 1) if upper_positive else (2, 3))]
            row_width = sum(d.device(*one[1:]).width for one in upper_devices) + 0.6
            island_left = centre_x - snap(0.95 + row_width / 2)
            island_right = 2 * centre_x - island_left

            def island_half(specs):
                ntap(d, island_left, island_bottom + TAP_ENCLOSURE, island_left + 0.5, island_top - TAP_ENCLOSURE)
                x, row_devices = island_left + 0.95, []
                for spec in specs:
                    switch = d.device(*spec[1:])
                    row_devices.append(Placed(d, switch, x, upper - switch.height / 2))
                    x = row_devices[-1].right + 0.6
                d.implant(row_devices)
                out_xs = []
                for one in row_devices:
                    one.strip_to(0, bus_y - 0.15)
                    out_xs += one.strips_to_track(1, upper)
                lane = midpoint(column, OUTPUT_INDEX)
                d.hwire("Metal2", min(out_xs + [lane]) - 0.15, max(out_xs + [lane]) + 0.15, upper)
                d.via(lane, upper, 2, 5)
                pads = [one.gate_bar(above=True) for one in row_devices]
                centre = pads[0][0]
                x1, x2 = min(pad[1] for pad in pads), max(pad[2] for pad in pads)
                d.rect("Metal1", x1, centre - 0.13, x2, centre + 0.13)
                via_x = x2 - 0.2
                d.via(via_x, centre, 1, 2)
                d.hwire("Metal2", min(via_x, lane_right) - 0.15, max(via_x, lane_right) + 0.15, centre)
                d.via(lane_right, centre, 2, 3)

            island_half(upper_devices)
            d.transform = pya.DTrans(pya.DTrans.R180, pya.DVector(2 * centre_x, 2 * bus_y))
            island_half([switches[k][index] for index in ((2, 3) if upper_positive else (0, 1))])
            d.transform = pya.DTrans()
            d.rect("NWell", island_left - TAP_ENCLOSURE, island_bottom, island_right + TAP_ENCLOSURE, island_top)
            assert island_right - island_left + 2 * TAP_ENCLOSURE + WELL_GAP <= module_w, f"island {k} too wide"
            d.hwire("Metal1", island_left, island_right, bus_y, 0.3)

            # The com jumper stands on the left tap, away from the upper half's gate jog.
            jumper = island_left + 0.25
            d.hwire("Metal2", jumper - 0.1, max(com_xs) + 0.15, com_y)
            d.vwire("Metal2", jumper, bus_y - 0.15, com_y + 0.1)
            d.via(jumper, bus_y, 1, 2)
            d.label("Metal2", f"com{k}", jumper, (bus_y + com_y) / 2)

        row_y0 = island_bottom - WELL_GAP - 0.1 + 0.25

    block_bottom = row_y0 - 1.0

    # The VDD tie and well of a further row close the block, so that the last row's lower output line
    # has the same surroundings as every other row's. Without the well, IOUTN had 3 % more
    # capacitance to the substrate than IOUTP.
    tap_top = row_y0 - 0.55
    closing_tap = (tap_top - 0.5, tap_top)
    ntap(d, module_x0(0) + 0.6, closing_tap[0], module_x0(columns) - 0.6, closing_tap[1])
    vdd_lines.append((module_x0(columns) - 0.6, sum(closing_tap) / 2))
    closing_well = closing_tap[0] - 0.85 - cascode_h - WELL_ENCLOSURE
    d.rect("NWell", module_x0(0) + 0.3, closing_well, module_x0(columns) - 0.3, closing_tap[1] + TAP_ENCLOSURE + 0.06)
    row_left, row_right = module_x0(0), module_x0(columns)

    # lanes: Metal4 from the channel to each cascode source, Metal3 gate lines of one length
    # The gate lines take Metal3, two levels below the Metal5 output rows, because their crossings
    # under the rows are most of the output capacitance. The second source lane of a pair starts at
    # the block top, since only one needs to reach the channel.
    for k, (row, column) in module_of.items():
        d.vwire("Metal4", departures[k], channel_y[f"src{k}"] + 0.15, src_bar[k] - 0.15, SOURCE_LANE_WIDTH)
        for lane in src_pairs[k][1:]:
            d.vwire("Metal4", lane, block_top, src_bar[k] - 0.15, SOURCE_LANE_WIDTH)
        for positive, prefix in ((True, "GP"), (False, "GN")):
            x = gate_lane(column, row, positive)
            d.vwire("Metal3", x, block_bottom, block_top - 0.3)
            d.label("Metal3", f"{prefix}{k}", x, block_bottom + 0.3, pin=True)

    # Dummy lines on VDD give the gate lines at the block edges and beside empty modules the same
    # neighbours as all the others.
    outermost = lane_offset(module_rows)
    dummies = [module_centre(0) - outermost, module_centre(columns - 1) + outermost]
    used = set(module_of.values())
    for row in range(module_rows):
        for column in range(columns):
            if (row, column) not in used:
                dummies += [gate_lane(column, row, True), gate_lane(column, row, False)]
    for x in dummies:
        d.vwire("Metal3", x, block_bottom, block_top - 0.3)
        ends = [x - 0.3, x + 0.3, min(max(x, row_left + 0.7), row_right - 0.7)]
        d.hwire("Metal1", min(ends), max(ends), taps[0], 0.5)
        d.via(x, taps[0], 1, 3)

    # outputs: Metal5 rows across the whole block, TopMetal1 trunks beyond either edge
    # Both rows of a module row run under both trunks, so the two outputs have the same length.
    trunk = {True: row_left - TRUNK_MARGIN, False: row_right + TRUNK_MARGIN}
    for pair in iout_rows:
        for y, positive in pair:
            d.hwire("Metal5", min(trunk.values()) - 1.0, max(trunk.values()) + 1.0, y, IOUT_WIDTH)
            x = trunk[positive]
            d.rect("Metal5", x - 0.35, y - 0.35, x + 0.35, y + 0.35)
            d.rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    ys = [y for pair in iout_rows for y, _ in pair]
    for positive, name_out in ((True, "IOUTP"), (False, "IOUTN")):
        d.vwire("TopMetal1", trunk[positive], min(ys) - 1.0, max(ys) + 1.0, 2.0)
        d.label("TopMetal1", name_out, trunk[positive], min(ys) - 0.5, pin=True)

    # VBC trunk on the left of the block
    vbc_x = row_left - 2.0
    d.vwire("Metal2", vbc_x, block_bottom, block_top, 1.0)
    d.label("Metal2", "VBC", vbc_x, block_bottom + 1.0, pin=True)

    # VBP: one Metal2 bar above each source row, joined by a Metal3 trunk on the left
    vbp_x = array_left - 2.0
    for row in range(1, ring - 1):
        y = row_base(row) + quarter.height + 0.36
        d.hwire("Metal2", vbp_x - 0.5, array_right - 0.3, y)
        d.via(vbp_x, y, 2, 3)
    vbp_bottom, vbp_top = row_base(ring - 2), row_base(1) + quarter.height + 1.0
    d.vwire("Metal3", vbp_x, vbp_bottom, vbp_top, 1.0)
    d.label("Metal3", "VBP", vbp_x, vbp_bottom + 0.5, pin=True)

    # VDD: a tie under every source row and along every cascode strip. The source rows carry the
    # 4 mA of the array and take it from the supply grid above them; the ties of the switch block
    # carry only leakage and join the grid through a Metal1 trunk and the top row's tie.
    vdd_x = max(array_right, row_right) + 1.5
    tie_ys = []
    for row in range(ring):
        base = row_base(row)
        ntap(d, array_left + 0.35, base - 1.0, array_right - 0.35, base - 0.5)
        end = vdd_x if row == 0 else array_right - 0.35
        d.hwire("Metal1", array_left + 0.35, end, base - 0.75, 0.6)
        tie_ys.append(base - 0.75)
    for x, y in vdd_lines:
        d.hwire("Metal1", x, vdd_x, y, 0.6)
    array_top = row_base(0) + quarter.height + 1.0
    d.rect("NWell", array_left, row_base(ring - 1) - 1.3, array_right, array_top)
    d.vwire("Metal1", vdd_x, closing_tap[0], array_top, 2.0)
    supply_grid(d, tie_ys, array_left + 0.35, array_right - 0.35)
    return d


# supply grid over the source rows, um
GRID_M2_WIDTH = 0.8             # Metal2 over each tie, between the VBP bar below and the row tracks above
GRID_STRAP_WIDTH = 2.0          # Metal4 and Metal5 over each tie
GRID_TM1_WIDTH = 3.0            # TopMetal1 over each tie; TM1.b leaves 2.4 um between rows
GRID_TM2_WIDTH = 4.8            # TopMetal2 columns, under the 5 um of TM2.bR
GRID_TM2_COLUMNS = 9
VIA_PITCH = 0.45                # Via1 to Via4 at V1.b and Vn.b, 0.22 um apart
TOPVIA1 = 0.42
TOPVIA2 = 0.9


def supply_grid(d, tie_ys, x1, x2):
    """Straps on Metal2, Metal4, Metal5 and TopMetal1 over every source row's VDD tie, joined by
    TopMetal2 columns, with via arrays at every level. The VDD pin is on the centre column.

    Metal3 carries the source arrival lines down through the rows, so the Via2 and Via3 stacks stand
    only where a Metal3 pad keeps its spacing from them; Metal2 and the tie carry the current along
    the row between those stacks. Returns nothing; raises AssertionError where a strap would touch
    another net's wire."""
    layout, top = d.layout, d.top

    def region(layer):
        found = pya.Region(top.begin_shapes_rec(d.index[layer]))
        found.merge()
        return found

    def um(box):
        return pya.Region(pya.DBox(*box).to_itype(layout.dbu))

    def cut(layer, x, y, size):
        x, y = snap(x), snap(y)
        d.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    metal2, metal3, metal4, metal5 = (region(name) for name in ("Metal2", "Metal3", "Metal4", "Metal5"))
    for y in tie_ys:
        for layer, found, width, space in (("Metal2", metal2, GRID_M2_WIDTH, 0.24),
                                           ("Metal4", metal4, GRID_STRAP_WIDTH, 0.24),
                                           ("Metal5", metal5, GRID_STRAP_WIDTH, 0.24)):
            keep = um((x1 - space, y - width / 2 - space, x2 + space, y + width / 2 + space))
            assert found.interacting(keep).is_empty(), f"{layer} strap at y {y:g} meets another wire"
            d.rect(layer, x1, y - width / 2, x2, y + width / 2)
        d.rect("TopMetal1", x1, y - GRID_TM1_WIDTH / 2, x2, y + GRID_TM1_WIDTH / 2)

        # Via1 along the tie, Via4 in two lines along the straps, TopVia1 in one line
        count = int((x2 - x1 - 0.4) // VIA_PITCH) + 1
        start = (x1 + x2) / 2 - VIA_PITCH * (count - 1) / 2
        for index in range(count):
            x = start + VIA_PITCH * index
            cut("Via1", x, y, VIA)
            for dy in (-0.5, 0.5):
                cut("Via4", x, y + dy, VIA)
        pitch = 2 * TOPVIA1
        count = int((x2 - x1 - 1.4) // pitch) + 1
        start = (x1 + x2) / 2 - pitch * (count - 1) / 2
        for index in range(count):
            x = start + pitch * index
            cut("TopVia1", x, y, TOPVIA1)

        # Via2 and Via3 stacks, two cuts high, wherever a Metal3 pad is clear of the arrival lines
        pad_h, cut_dy = 0.84, 0.21
        stacks, x = [], x1 + 0.3
        while x <= x2 - 0.3:
            x = snap(x)
            keep = um((x - PAD / 2 - 0.3, y - pad_h / 2 - 0.3, x + PAD / 2 + 0.3, y + pad_h / 2 + 0.3))
            if metal3.interacting(keep).is_empty():
                stacks.append(x)
                for dy in (-cut_dy, cut_dy):
                    for via in ("Via2", "Via3"):
                        cut(via, x, y + dy, VIA)
                x += VIA_PITCH
            else:
                x += 0.05
        runs = []
        for x in stacks:
            if runs and x - runs[-1][1] < VIA_PITCH + 0.01:
                runs[-1][1] = x
            else:
                runs.append([x, x])
        for first, last in runs:
            d.rect("Metal3", first - PAD / 2, y - pad_h / 2, last + PAD / 2, y + pad_h / 2)

    # TopMetal2 over every TopMetal1 strap, with TopVia2 along its length, and columns on both top
    # metals across the rows, so the pin on the centre column reaches every row on thick metal
    for y in tie_ys:
        d.rect("TopMetal2", x1, y - GRID_TM1_WIDTH / 2, x2, y + GRID_TM1_WIDTH / 2)
        pitch = 2 * TOPVIA2 + 0.2
        count = int((x2 - x1 - 2.0) // pitch) + 1
        start = (x1 + x2) / 2 - pitch * (count - 1) / 2
        for index in range(count):
            cut("TopVia2", start + pitch * index, y, TOPVIA2)
    low, high = min(tie_ys) - GRID_TM1_WIDTH / 2, max(tie_ys) + GRID_TM1_WIDTH / 2
    pitch = (x2 - x1 - GRID_TM2_WIDTH) / (GRID_TM2_COLUMNS - 1)
    columns = [x1 + GRID_TM2_WIDTH / 2 + pitch * index for index in range(GRID_TM2_COLUMNS)]
    for x in columns:
        d.vwire("TopMetal1", x, low, high, GRID_TM2_WIDTH)
        d.vwire("TopMetal2", x, low, high, GRID_TM2_WIDTH)
    centre = columns[len(columns) // 2]
    d.label("TopMetal2", "VDD", centre, (low + high) / 2, pin=True)


def picture(gds, png, width=420):
    """A small picture of a drawn array, in the kit's layer colours."""
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT / "tech" / "sg13g2.lyp"))
    shown = {LAYERS[name] for name in ("NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4",
                                       "Metal5", "TopMetal1")}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(layer, properties)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--schematics", default=str(ROOT / "build" / "schematic"))
    parser.add_argument("--png", help="draw a picture of the built dac_array here and stop")
    args = parser.parse_args()
    if args.png:
        picture(Path(args.out) / "dac_array.gds", args.png)
        return
    gen = load_generator()
    for name, equal in (("dac_array", False), ("dac_array_eqf", True)):
        text = gen.netlist(name, equal)
        Path(args.schematics).mkdir(parents=True, exist_ok=True)
        (Path(args.schematics) / f"{name}.sp").write_text(schematic_without_wire_loads(text))
        drawing = draw(name, parse_devices(text), gen)
        Path(args.out).mkdir(parents=True, exist_ok=True)
        drawing.layout.write(str(Path(args.out) / f"{name}.gds"))


if __name__ == "__main__":
    main()
