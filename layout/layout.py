# Draws the bandgap core and the OTA input pair; run by make layout
import os
import re

import pya

SCHEMATIC = "cells/core.spice"
OUTPUT = "build/gds"


# klayout -zz takes SystemExit as a clean end; any other exception exits with status 1
class LayoutError(Exception):
    pass


# rppd unit segment
UNIT_WIDTH = 0.5
UNIT_LENGTH = 41.03


def schematic_units(path):
    """Unit devices of each resistor and HBT of the core, from its schematic.

    A device named xr0_3 is a unit of r0, and a subcircuit of units counts as all of them."""
    cells = {}
    name = None
    for line in open(path):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0].lower().startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1]
            sizes = dict(word.lower().split("=") for word in words[1:] if "=" in word)
            if model == "rppd" and (sizes.get("w"), sizes.get("l")) != ("%gu" % UNIT_WIDTH, "%gu" % UNIT_LENGTH):
                raise LayoutError("%s in %s is not the unit segment" % (words[0], path))
            cells[name].append((words[0].lower(), model))

    def units(model):
        if model in ("rppd", "npn13G2"):
            return 1
        if model not in cells:
            raise LayoutError("%s in %s can't be drawn" % (model, path))
        return sum(units(child) for _, child in cells[model])

    counts = {}
    for instance, model in cells["core"]:
        match = re.match(r"x([a-z0-9]+)_", instance)
        if not match:
            raise LayoutError("%s in %s names no resistor or transistor" % (instance, path))
        counts[match.group(1)] = counts.get(match.group(1), 0) + units(model)
    return counts


UNITS = schematic_units(SCHEMATIC)
for twin in (("r2a", "r2b"), ("r3a", "r3b"), ("q1", "q8")):
    if twin[0] not in UNITS or twin[1] not in UNITS:
        raise LayoutError("%s names no %s or %s" % (SCHEMATIC, twin[0], twin[1]))
if UNITS["r2a"] != UNITS["r2b"] or UNITS["r3a"] != UNITS["r3b"]:
    raise LayoutError("%s has unequal twins: %s" % (SCHEMATIC, UNITS))
if (UNITS["q1"], UNITS["q8"]) != (4, 32):
    raise LayoutError("the HBT array holds Q1 4 and Q8 32 units, %s has %d and %d"
                     % (SCHEMATIC, UNITS["q1"], UNITS["q8"]))
R0_UNITS = UNITS["r0"]
R2_UNITS = UNITS["r2a"]
R1_UNITS = UNITS["r1"]
R3_UNITS = UNITS["r3a"]
R3_ROWS = 3

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "thickox": (44, 0), "salblock": (28, 0), "extblock": (111, 0),
}
PINS = {"metal1": (8, 2), "metal2": (10, 2)}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25)}

CUT = {"cont": 0.16, "via1": 0.19, "via2": 0.19}

# npn13G2 pitch: the units' own p+ rings touch
NPN_PITCH_X = 6.3
NPN_PITCH_Y = 6.71
ARRAY = 8

RES_PITCH = 1.0
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.26
TIE_WIDTH = 0.8


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name, table=LAYERS):
        number, datatype = table[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def cut(self, name, x, y):
        half = CUT[name] / 2
        self.box(name, x - half, y - half, x + half, y + half)

    def place(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(snap(x), snap(y))))

    def label(self, metal, text, shape):
        self.cell.shapes(self.layer(metal, PINS)).insert(shape)
        self.cell.shapes(self.layer(metal, TEXTS)).insert(pya.DText(text, pya.DTrans(shape.center().x, shape.center().y)))

    def tie(self, x1, y1, x2, y2, implant):
        # contacted diffusion strip with metal1 over it
        self.box("activ", x1, y1, x2, y2)
        if implant:
            self.box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.box("metal1", x1, y1, x2, y2)
        for x in centres(x1 + 0.07, x2 - 0.07, 0.16, 0.36):
            for y in centres(y1 + 0.07, y2 - 0.07, 0.16, 0.36):
                self.cut("cont", x, y)

    def ring(self, x1, y1, x2, y2, width, implant):
        self.tie(x1, y1, x1 + width, y2, implant)
        self.tie(x2 - width, y1, x2, y2, implant)
        self.tie(x1 + width, y1, x2 - width, y1 + width, implant)
        self.tie(x1 + width, y2 - width, x2 - width, y2, implant)


def centres(low, high, size, pitch):
    """Centres of as many cuts of this size as fit between low and high, centred."""
    count = int((high - low - size) / pitch + 1e-6) + 1
    span = (count - 1) * pitch
    start = (low + high) / 2 - span / 2
    return [snap(start + index * pitch) for index in range(count)]


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise LayoutError("the kit's PCell library SG13_dev has no %s" % name)
    return cell


# ---------------------------------------------------------------- core

def interleave(groups):
    """Order of a row's units in which every group's centroid sits at the row's centre.

    groups is a list of (name, count). Where no exact order exists, each centroid is allowed
    half a pitch off."""
    total = sum(count for _, count in groups)
    targets = {name: count * (total - 1) / 2 for name, count in groups}
    order = []
    left = dict(groups)
    sums = {name: 0 for name, _ in groups}

    def feasible(position):
        free = list(range(position, total))
        for name, count in groups:
            need = left[name]
            low = sums[name] + sum(free[:need])
            high = sums[name] + sum(free[len(free) - need:])
            if low > targets[name] + 0.5 or high < targets[name] - 0.5:
                return False
        return True

    def search(position):
        if position == total:
            return all(abs(sums[name] - targets[name]) <= 0.5 for name, _ in groups)
        # the group furthest behind its even share goes first, so the groups stay spread
        ranked = sorted((name for name, _ in groups if left[name]),
                        key=lambda name: -((position + 1) * dict(groups)[name] / total
                                           - (dict(groups)[name] - left[name])))
        for name in ranked:
            order.append(name)
            left[name] -= 1
            sums[name] += position
            if feasible(position + 1) and search(position + 1):
                return True
            order.pop()
            left[name] += 1
            sums[name] -= position
        return False

    if not search(0):
        raise LayoutError("no centred order for %s" % groups)
    return order


def r3_row_counts():
    # Every row but the last holds an odd count of each string, so that a string leaves the
    # row at the far side from where it came in and steps into the next row across one channel.
    counts = []
    remaining = R3_UNITS
    for row in range(R3_ROWS - 1):
        share = remaining / (R3_ROWS - row)
        count = int(share) if int(share) % 2 else int(share) + 1
        if abs(count - 2 - share) < abs(count - share):
            count -= 2
        counts.append(count)
        remaining -= count
    counts.append(remaining)
    return counts


class Channel:
    """Horizontal metal2 tracks between two rows; every terminal reaches its track from above
    or below."""

    def __init__(self):
        self.terminals = []
        self.low = self.high = None
        self.tracks = {}

    def add(self, net, x, kind, y):
        # kind: below and above are metal1 stubs from resistor heads, column and spine are metal3
        self.terminals.append((net, x, kind, y))

    def nets(self):
        return {net for net, _, _, _ in self.terminals}

    def extent(self, net):
        xs = [x for name, x, _, _ in self.terminals if name == net]
        return min(xs) - 0.25, max(xs) + 0.25

    def assign(self, extend):
        spans = []
        for net in self.nets():
            low, high = self.extent(net)
            if net in extend:
                high = max(high, extend[net])
            spans.append((low, high, net))
        ends = []
        for low, high, net in sorted(spans):
            for index, end in enumerate(ends):
                if end + 0.4 < low:
                    break
            else:
                index = len(ends)
                ends.append(None)
            ends[index] = high
            self.tracks[net] = (index, low, high)
        return len(ends)

    def track_y(self, net):
        return self.low + TRACK_PITCH * (self.tracks[net][0] + 1)

    def height(self):
        return TRACK_PITCH * (1 + max([index for index, _, _ in self.tracks.values()], default=-1) + 1)

    def draw(self, d):
        for net, (index, low, high) in self.tracks.items():
            y = self.track_y(net)
            d.box("metal2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        for net, x, kind, y_from in self.terminals:
            y = self.track_y(net)
            if kind == "below":
                d.box("metal1", x - STUB_WIDTH / 2, y_from - 0.05, x + STUB_WIDTH / 2, y + 0.15)
                d.cut("via1", x, y)
            elif kind == "above":
                d.box("metal1", x - STUB_WIDTH / 2, y - 0.15, x + STUB_WIDTH / 2, y_from + 0.05)
                d.cut("via1", x, y)
            elif kind == "column":
                d.box("metal3", x - 0.2, y_from, x + 0.2, y + 0.25)
                d.cut("via2", x, y)
            else:
                d.box("metal3", x - 0.2, y - 0.25, x + 0.2, y + 0.25)
                d.cut("via2", x, y)


def draw_core(layout):
    cell = layout.create_cell("core")
    d = Drawing(layout, cell)
    npn = pcell(layout, "npn13G2")
    unit = pcell(layout, "rppd", w="%gu" % UNIT_WIDTH, l="%gu" % UNIT_LENGTH)
    head_low = unit.dbbox_per_layer(d.layer("metal1")).bottom
    head_high = unit.dbbox_per_layer(d.layer("metal1")).top

    # HBT array: dummies round a 6 x 6 core, Q1 in its centre four
    centre = [(ARRAY // 2 - 1, ARRAY // 2 - 1), (ARRAY // 2 - 1, ARRAY // 2),
              (ARRAY // 2, ARRAY // 2 - 1), (ARRAY // 2, ARRAY // 2)]
    column_tracks = {}
    array_x0, array_y0 = 3.35, 3.33
    for row in range(ARRAY):
        y = array_y0 + row * NPN_PITCH_Y
        for column in range(ARRAY):
            x = array_x0 + column * NPN_PITCH_X
            d.place(npn, x, y)
            if row in (0, ARRAY - 1) or column in (0, ARRAY - 1):
                # dummy: collector and base shorted onto the emitter
                d.box("metal1", x - 0.2, y + 0.7, x + 0.2, y + 1.05)
                d.box("metal1", x - 0.2, y - 1.05, x + 0.2, y - 0.75)
            else:
                net = "a" if (row, column) in centre else "e8"
                side = -1 if net == "a" else 1
                d.box("metal1", x + side * 0.9, y + 1.01, x + side * 1.75, y + 1.25)
                d.box("metal1", x + side * 0.9, y - 1.26, x + side * 1.75, y - 1.02)
                d.box("metal1", x + side * 1.35, y - 1.26, x + side * 1.75, y + 1.25)
                d.box("metal2", x + side * 1.35, y - 0.25, x + side * 1.75, y + 0.25)
                d.cut("via1", x + side * 1.55, y)
                d.cut("via2", x + side * 1.55, y)
                key = (net, round(x + side * 1.55, 3))
                column_tracks[key] = min(column_tracks.get(key, y), y)
            # emitter tab down to the row's strap
            d.box("metal2", x - 0.3, y - 2.2, x + 0.3, y - 0.7)
    array_right = array_x0 + (ARRAY - 1) * NPN_PITCH_X + 3.35
    array_top = array_y0 + (ARRAY - 1) * NPN_PITCH_Y + 3.78

    # substrate tie beside the array
    tie_x = array_right + 1.0
    d.tie(tie_x, 0.5, tie_x + TIE_WIDTH, array_top - 0.5, True)

    # small row: R0, R2a, R2b and R1 interleaved, a dummy at each end
    strings = [("r0", R0_UNITS), ("r2a", R2_UNITS), ("r2b", R2_UNITS), ("r1", R1_UNITS)]
    small = ["dummy"] + interleave(strings) + ["dummy"]
    res_x0 = 0.5
    small_x0 = res_x0 + int(tie_x + TIE_WIDTH + 1.2 - res_x0) + 0.5 * RES_PITCH
    small_y0 = array_top - head_high

    # R3 rows, a and b alternating, every other row half a pitch across
    r3_counts = r3_row_counts()
    rows = []
    for row, count in enumerate(r3_counts):
        kinds = ["r3a" if (position + row) % 2 == 0 else "r3b" for position in range(2 * count)]
        rows.append(["dummy"] + kinds + ["dummy"])

    # the channels: 0 below the small row, 1 above it and the array, then one above each R3 row
    channels = [Channel() for _ in range(R3_ROWS + 2)]

    def unit_x(row_x0, position):
        return row_x0 + position * RES_PITCH + UNIT_WIDTH / 2

    # Strings run from their first net to their last; each unit's ends are (bottom, top) terminals
    # named after the nodes between units.
    ends = {"r0": ("vref", "t"), "r2a": ("t", "a"), "r2b": ("t", "b"), "r1": ("b", "e8"),
            "r3a": ("a", "vss"), "r3b": ("b", "vss")}

    # small row: a string's first unit enters from the top when its first net sits in channel 1
    enter_top = {"r0": True, "r2a": False, "r2b": False, "r1": True}
    serial = {name: 0 for name, _ in strings}
    count_of = dict(strings)
    for position, kind in enumerate(small):
        x = unit_x(small_x0, position)
        if kind == "dummy":
            channels[0].add("vss", x, "above", small_y0 + head_low)
            channels[1].add("vss", x, "below", small_y0 + head_high)
            continue
        index = serial[kind]
        serial[kind] += 1
        first, last = ends[kind]
        entry = first if index == 0 else "%s_%d" % (kind, index)
        exit = last if index == count_of[kind] - 1 else "%s_%d" % (kind, index + 1)
        top_first = enter_top[kind] != (index % 2 == 1)
        top, bottom = (entry, exit) if top_first else (exit, entry)
        channels[0].add(bottom, x, "above", small_y0 + head_low)
        channels[1].add(top, x, "below", small_y0 + head_high)

    # R3 rows: row r lies between channels r + 1 and r + 2, and odd rows run right to left
    serial = {"r3a": 0, "r3b": 0}
    row_y0 = []
    for row, kinds in enumerate(rows):
        row_x0 = res_x0 + (row % 2) * 0.5 * RES_PITCH
        positions = range(len(kinds)) if row % 2 == 0 else reversed(range(len(kinds)))
        for position in positions:
            kind = kinds[position]
            x = unit_x(row_x0, position)
            below, above = channels[row + 1], channels[row + 2]
            if kind == "dummy":
                below.add("vss", x, "above", None)
                above.add("vss", x, "below", None)
                continue
            index = serial[kind]
            serial[kind] += 1
            first, last = ends[kind]
            entry = first if index == 0 else "%s_%d" % (kind, index)
            exit = last if index == R3_UNITS - 1 else "%s_%d" % (kind, index + 1)
            # every R3 string enters its rows from the bottom
            row_start = sum(r3_counts[:row])
            top_first = (index - row_start) % 2 == 1
            top, bottom = (entry, exit) if top_first else (exit, entry)
            below.add(bottom, x, "above", None)
            above.add(top, x, "below", None)
    if serial["r3a"] != R3_UNITS or serial["r3b"] != R3_UNITS:
        raise LayoutError("R3 rows hold %s units" % serial)

    # HBT column tracks rise into channel 1
    for (net, x), y in column_tracks.items():
        channels[1].add(net, x, "column", y - 0.25)

    # a net found in both channels of the small row is joined by a metal3 spine beside it
    res_right = max(unit_x(res_x0 + (row % 2) * 0.5 * RES_PITCH, len(kinds) - 1) + UNIT_WIDTH / 2 + 0.2
                    for row, kinds in enumerate(rows))
    small_right = unit_x(small_x0, len(small) - 1) + UNIT_WIDTH / 2 + 0.2
    spines = {}
    for net in sorted(channels[0].nets() & channels[1].nets() - {"vss"}):
        x = small_right + 1.0 + 0.8 * len(spines)
        spines[net] = x
        channels[0].add(net, x, "spine", None)
        channels[1].add(net, x, "spine", None)
    content_right = max(res_right, small_right + 0.8 * len(spines) + 0.6)

    # guard ring and vss tracks out to its right side
    ring_x1, ring_x2 = -1.0 - TIE_WIDTH, content_right + 1.0 + TIE_WIDTH
    extend = {"vss": ring_x2 - 0.1}
    for channel in channels:
        channel.assign(extend)

    # heights: the small row hangs from the array's top, channel 0 below it
    channels[0].low = small_y0 + head_low - channels[0].height()
    channels[1].low = array_top
    y = channels[1].low + channels[1].height()
    for row in range(R3_ROWS):
        row_y0.append(y - head_low)
        channels[row + 2].low = row_y0[row] + head_high
        y = channels[row + 2].low + channels[row + 2].height()
    top = y
    ring_y1 = min(0.0, channels[0].low) - 1.0 - TIE_WIDTH
    ring_y2 = top + 0.4 + TIE_WIDTH

    # stubs need their head edges, known only now
    for index, channel in enumerate(channels):
        fixed = []
        for net, x, kind, y_from in channel.terminals:
            if y_from is None and kind in ("below", "above"):
                row = index - 2 if kind == "below" else index - 1
                y_from = row_y0[row] + (head_high if kind == "below" else head_low)
            fixed.append((net, x, kind, y_from))
        channel.terminals = fixed

    # place the units
    # At this pitch the units' implant and blocking layers fall short of their spacing
    # rules, so each row gets one box of each over its whole length.
    def res_row(x0, y0, count):
        for position in range(count):
            d.place(unit, x0 + position * RES_PITCH, y0)
        for name in ("psd", "extblock", "salblock"):
            box = unit.dbbox_per_layer(d.layer(name))
            d.box(name, x0 + box.left, y0 + box.bottom,
                  x0 + (count - 1) * RES_PITCH + box.right, y0 + box.top)

    res_row(small_x0, small_y0, len(small))
    for row, kinds in enumerate(rows):
        res_row(res_x0 + (row % 2) * 0.5 * RES_PITCH, row_y0[row], len(kinds))

    for channel in channels:
        channel.draw(d)
    for net, x in spines.items():
        d.box("metal3", x - 0.2, channels[0].track_y(net), x + 0.2, channels[1].track_y(net))

    # emitter straps, from the left side of the guard ring to the tie
    for row in range(ARRAY):
        y = array_y0 + row * NPN_PITCH_Y
        d.box("metal2", ring_x1 + 0.1, y - 2.3, tie_x + TIE_WIDTH - 0.1, y - 1.8)
        for x in (ring_x1 + TIE_WIDTH / 2, tie_x + TIE_WIDTH / 2):
            d.cut("via1", x, y - 2.05)

    d.ring(ring_x1, ring_y1, ring_x2, ring_y2, TIE_WIDTH, True)
    for channel in channels:
        if "vss" in channel.tracks:
            d.cut("via1", ring_x2 - TIE_WIDTH / 2, channel.track_y("vss"))

    # port labels on metal2
    # e8 is a port for the TC trim's sinks at Q8's node
    for net in ("vref", "t", "a", "b", "e8"):
        channel = channels[0] if net == "t" else channels[1]
        _, low, high = channel.tracks[net]
        y = channel.track_y(net)
        d.label("metal2", net, pya.DBox(snap(low), snap(y - 0.15), snap(low + 0.5), snap(y + 0.15)))
    y = array_y0 - 2.3
    d.label("metal2", "vss", pya.DBox(snap(ring_x1 + 0.1), snap(y), snap(ring_x1 + 0.6), snap(y + 0.5)))
    return cell


# ---------------------------------------------------------------- OTA pair

PAIR_PATTERN = "ABBAABBA"


def draw_ota_pair(layout):
    cell = layout.create_cell("ota_pair")
    d = Drawing(layout, cell)
    fingers = len(PAIR_PATTERN)
    pair = pcell(layout, "pmosHV", w="%gu" % (5 * fingers), l="1u", ng=str(fingers))
    dummy = pcell(layout, "pmosHV", w="5u", l="1u", ng="1")
    gate_pitch = 1.38
    stripe = lambda index: 0.15 + index * gate_pitch
    gate = lambda index: 0.34 + index * gate_pitch
    width = stripe(fingers) + 0.15
    d.place(pair, 0, 0)

    # Shared diffusions: a finger's drain sits on the side where its neighbour's drain or the
    # row's end is, so that every shared stripe is one net.
    drains = {"A": "d1", "B": "d2"}
    stripes = [drains[PAIR_PATTERN[0]]]
    for finger, kind in enumerate(PAIR_PATTERN):
        if stripes[finger] == "s":
            stripes.append(drains[kind])
        elif stripes[finger] == drains[kind]:
            stripes.append("s")
        else:
            raise LayoutError("pattern %s can't share its diffusions" % PAIR_PATTERN)

    # gates: A contacted below onto inp, B above onto inn
    for finger, kind in enumerate(PAIR_PATTERN):
        x1, x2 = gate(finger), gate(finger) + 1.0
        if kind == "A":
            d.box("poly", x1, -0.85, x2, -0.1)
            contact_y = -0.62
        else:
            d.box("poly", x1, 5.1, x2, 5.85)
            contact_y = 5.62
        for x in (x1 + 0.25, x2 - 0.25):
            d.cut("cont", x, contact_y)
    a_gates = [gate(f) for f, kind in enumerate(PAIR_PATTERN) if kind == "A"]
    b_gates = [gate(f) for f, kind in enumerate(PAIR_PATTERN) if kind == "B"]
    inp_bus = d.box("metal1", min(a_gates) + 0.1, -0.75, max(a_gates) + 0.9, -0.49)
    inn_bus = d.box("metal1", min(b_gates) + 0.1, 5.49, max(b_gates) + 0.9, 5.75)

    # drains and source on metal2 straps across the fingers
    bus_y = {"d1": 1.0, "s": 2.5, "d2": 4.0}
    for index, net in enumerate(stripes):
        x = stripe(index)
        y = bus_y[net]
        d.box("metal1", x - 0.145, y - 0.4, x + 0.145, y + 0.4)
        for offset in (-0.21, 0.21):
            d.cut("via1", x, y + offset)

    # end dummies, gate and both sides on s
    gap = 0.38
    dummy_x = [-gap - 1.68, width - 0.15 + gap + 0.15]
    for x0 in dummy_x:
        d.place(dummy, x0, 0)
        d.box("poly", x0 + 0.34, -0.85, x0 + 1.34, -0.1)
        for x in (x0 + 0.59, x0 + 1.09):
            d.cut("cont", x, -0.62)
        d.box("metal1", x0 + 0.07, -0.75, x0 + 1.61, -0.49)
        for x in (x0 + 0.15, x0 + 1.53):
            d.box("metal1", x - 0.08, -0.6, x + 0.08, 0.1)
            d.box("metal1", x - 0.145, 2.1, x + 0.145, 2.9)
            for offset in (-0.21, 0.21):
                d.cut("via1", x, 2.5 + offset)

    # NWell tie ring on s, with the well and thick oxide over the whole block
    left, right = dummy_x[0] - 2.0, dummy_x[1] + 1.68 + 2.0
    bottom, top = -2.2, 7.2
    d.ring(left, bottom, right, top, TIE_WIDTH, False)
    d.box("nwell", left - 0.7, bottom - 0.7, right + 0.7, top + 0.7)
    d.box("thickox", left - 0.9, bottom - 0.9, right + 0.9, top + 0.9)

    # the dummies' and the pair's implants lie closer than their spacing: one box over the row
    pair_psd = pair.dbbox_per_layer(d.layer("psd"))
    dummy_psd = dummy.dbbox_per_layer(d.layer("psd"))
    d.box("psd", dummy_x[0] + dummy_psd.left, pair_psd.bottom, dummy_x[1] + dummy_psd.right, pair_psd.top)

    buses = {}
    for net, y in bus_y.items():
        if net == "s":
            x1, x2 = left + 0.1, right - 0.1
            for x in (left + TIE_WIDTH / 2, right - TIE_WIDTH / 2):
                for offset in (-0.21, 0.21):
                    d.cut("via1", x, y + offset)
        else:
            xs = [stripe(index) for index, name in enumerate(stripes) if name == net]
            x1, x2 = min(xs) - 0.3, max(xs) + 0.3
        buses[net] = d.box("metal2", x1, y - 0.4, x2, y + 0.4)

    for net in ("s", "d1", "d2"):
        box = buses[net]
        d.label("metal2", net, pya.DBox(box.left + 1.0, box.bottom, box.left + 1.6, box.top))
    d.label("metal1", "inp", pya.DBox(inp_bus.left, inp_bus.bottom, inp_bus.left + 0.6, inp_bus.top))
    d.label("metal1", "inn", pya.DBox(inn_bus.left, inn_bus.bottom, inn_bus.left + 0.6, inn_bus.top))
    return cell


def write(draw, name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = draw(layout)
    box = cell.dbbox()
    layout.write(os.path.join(OUTPUT, name + ".gds"))
    print("%s: %.2f x %.2f um, %.0f um2" % (name, box.width(), box.height(), box.width() * box.height()))


os.makedirs(OUTPUT, exist_ok=True)
write(draw_core, "core")
write(draw_ota_pair, "ota_pair")
