import atexit
import datetime
import os
import re
import shutil
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# the kit's PCell library writes fixed file names into the temporary folder as it loads, so two
# drawings at once would race on them: each takes a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="chatrim-layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import gdstk  # noqa: E402
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = {("m1", "m2"): "v1", ("m2", "m3"): "v2", ("m3", "m4"): "v3", ("m4", "m5"): "v4"}
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21}
GRID = 0.005

# device rows
PITCH_EXTRA = 0.38      # contact column plus two contact-to-gate gaps
BREAK = 0.60            # column centres across a diffusion break
BAR = (0.40, 0.76)      # gate bar above the diffusion, from its edge
GATE_TRACK = (0.38, 0.78)
TRACK_WIDTH = 0.50
TRACK_SPACE = 0.30
ROW_GAP = 0.80
RAIL_WIDTH = 1.0
TRUNK_WIDTH = 0.50
DENSITY = 500           # uA per um of trunk, a quarter of the kit's Metal3 limit


def snap(value):
    return round(round(value / GRID) * GRID, 4)



def strap_width(current, least=TRUNK_WIDTH):
    return max(least, snap(current / DENSITY))


# netlist

def number(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk]?)", text.lower())
    if not match:
        raise SystemExit(f"cannot read the value {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match[1]) * scale[match[2]]


def read_netlist(files, top):
    subckts = {}
    for name in files:
        lines = []
        for raw in (ROOT / name).read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "items": []}
            elif head == ".ends":
                current = None
            elif head.startswith("x") and current is not None:
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current["items"].append((words[0].lower(), nets[:-1], nets[-1], params))
            elif not head.startswith("."):
                raise SystemExit(f"{name}: unread line: {line}")
    devices = {}

    def walk(cell, mapping):
        for name, nets, model, params in subckts[cell]["items"]:
            nets = [mapping.get(net, net) for net in nets]
            if model in subckts:
                walk(model, dict(zip(subckts[model]["ports"], nets)))
                continue
            if name in devices:
                raise SystemExit(f"device {name} appears twice")
            device = {"model": model, "nets": nets}
            device.update({key: number(value) * 1e6 for key, value in params.items() if key in ("w", "l")})
            device["ng"] = int(number(params.get("ng", "1")))
            devices[name] = device

    walk(top, {port: port for port in subckts[top]["ports"]})
    return subckts[top]["ports"], devices


# shapes that carry their net

def overlaps(first, second):
    """Boxes (x0, y0, x1, y1) that share area. Edges less than 1e-5 um apart count as touching."""
    return all(first[axis] < second[axis + 2] - 1e-5 and second[axis] < first[axis + 2] - 1e-5 for axis in (0, 1))


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.wires = defaultdict(list)
        self.placed = defaultdict(set)

    def box(self, layer, x0, y0, x1, y1, net=None):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(box[:2], box[2:], *LAYERS[layer]))
        if net is not None:
            self.wires[layer].append((box, net))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text, port):
        number, kind, x, y = LAYERS[layer][0], 2 if port else 25, snap(x), snap(y)
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=kind))
        if port:
            self.cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), number, kind))

    def wire(self, layer, net, horizontal, at, start, end, width):
        if horizontal:
            self.box(layer, start, at - width / 2, end, at + width / 2, net)
        else:
            self.box(layer, at - width / 2, start, at + width / 2, end, net)

    def contacts(self, x0, y0, x1, y1):
        """A line of contacts along the longer side of a box already enclosed by 0.07."""
        horizontal = x1 - x0 > y1 - y0
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = max(1, int((length - 0.14 + 0.18) // 0.36))
        span = count * 0.16 + (count - 1) * 0.20
        first = (length - span) / 2 + 0.08
        for step in range(count):
            along = snap(first + step * 0.36)
            if horizontal:
                self.square("cont", x0 + along, (y0 + y1) / 2, 0.16)
            else:
                self.square("cont", (x0 + x1) / 2, y0 + along, 0.16)

    def vias(self):
        """Every overlap of one net on adjacent metals gets vias."""
        for (lower, upper), via in VIAS.items():
            for low, net in self.wires[lower]:
                for high, other in self.wires[upper]:
                    if net != other or not overlaps(low, high):
                        continue
                    self.via_array(via, (max(low[0], high[0]), max(low[1], high[1]), min(low[2], high[2]), min(low[3], high[3])))

    def via_array(self, via, area):
        """Vias filling an overlap. An overlap found twice keeps the first array."""
        size, space, low_edge, high_edge = 0.19, 0.22, 0.01, 0.05
        width, height = area[2] - area[0], area[3] - area[1]
        centre_x, centre_y = (area[0] + area[2]) / 2, (area[1] + area[3]) / 2
        spare_x, spare_y = (width - size) / 2, (height - size) / 2
        if min(spare_x, spare_y) < low_edge - 1e-6 or max(spare_x, spare_y) < high_edge - 1e-6:
            return
        margin_x = high_edge if spare_x >= high_edge else low_edge
        margin_y = high_edge if spare_y >= high_edge and spare_x < high_edge else low_edge

        def counts(space):
            return (max(1, int((width - 2 * margin_x + space) // (size + space))),
                    max(1, int((height - 2 * margin_y + space) // (size + space))))

        count_x, count_y = counts(space)
        if count_x > 3 and count_y > 3:
            space = 0.29
            count_x, count_y = counts(space)
        pitch = size + space
        centres = [(snap(centre_x + (column - (count_x - 1) / 2) * pitch),
                    snap(centre_y + (row - (count_y - 1) / 2) * pitch))
                   for column in range(count_x) for row in range(count_y)]
        keys = {(round(x / 0.5), round(y / 0.5)) for x, y in centres}
        near = [(x, y) for cx, cy in keys for dx in (-1, 0, 1) for dy in (-1, 0, 1)
                for x, y in self.placed[via, cx + dx, cy + dy]]
        if any(abs(x - ox) < 0.48 and abs(y - oy) < 0.48 for x, y in centres for ox, oy in near):
            return
        for x, y in centres:
            self.square(via, x, y, size)
            self.placed[via, round(x / 0.5), round(y / 0.5)].add((x, y))

    def regions(self, layer):
        regions = defaultdict(list)
        for box, net in self.wires[layer]:
            regions[net].append(gdstk.rectangle(box[:2], box[2:]))
        return regions

    def close_notches(self):
        """Fills gaps under the minimum space between shapes of one net, which the deck reads as notches."""
        for layer in METALS:
            half = SPACE[layer] / 2
            for net, shapes in self.regions(layer).items():
                closed = gdstk.offset(gdstk.offset(shapes, half, use_union=True), -half)
                for polygon in gdstk.boolean(closed, shapes, "not", layer=LAYERS[layer][0], datatype=LAYERS[layer][1]):
                    self.cell.add(polygon)
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    self.wires[layer].append(((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)), net))

    def shorts(self):
        """Shapes of two nets on one metal that touch or come closer than the minimum space."""
        found = []
        for layer in METALS:
            half = round(SPACE[layer] / 2 - 0.001, 3)
            grown = {net: gdstk.offset(shapes, half, use_union=True) for net, shapes in self.regions(layer).items()}
            nets = sorted(grown)
            for first in range(len(nets)):
                for second in range(first + 1, len(nets)):
                    overlap = gdstk.boolean(grown[nets[first]], grown[nets[second]], "and")
                    if overlap:
                        where = gdstk.Cell("overlap").add(*overlap).bounding_box()
                        found.append(f"{layer}: {nets[first]} and {nets[second]} at {where}")
        return found


# rows of fingers

class Row:
    """Fingers along x in the order given, with shared diffusion where the nets allow."""

    def __init__(self, devices, order, rail, kind, tracks=None):
        self.kind, self.rail = kind, rail
        self.share = tracks or {}
        sizes = {(round(devices[name]["w"] / devices[name]["ng"], 3), devices[name]["l"]) for name in set(order)}
        if len(sizes) != 1:
            raise SystemExit(f"a row mixes finger sizes: {sorted(set(order))}")
        width, self.length = sizes.pop()
        self.width = snap(width)
        gates = []
        for name in order:
            if devices[name]["nets"][1] not in gates:
                gates.append(devices[name]["nets"][1])
        if len(gates) > 2:
            raise SystemExit(f"a row holds more than two gate nets: {gates}")
        self.side = {net: side for net, side in zip(gates, ("top", "bottom"))}
        pitch = self.length + PITCH_EXTRA
        fingers = [("dummy", rail, rail, rail)]
        fingers += [(name, devices[name]["nets"][2], devices[name]["nets"][0], devices[name]["nets"][1]) for name in order]
        fingers += [("dummy", rail, rail, rail)]
        self.columns, self.fingers = [], []
        x = 0.0
        for name, source, drain, gate in fingers:
            if not self.columns:
                self.columns.append([x, source, True])
            current = self.columns[-1][1]
            if current == source:
                far = drain
            elif current == drain:
                far = source
            else:
                x += BREAK
                self.columns.append([x, source, True])
                far = drain
            self.fingers.append((x + 0.19, name, gate))
            x += pitch
            self.columns.append([x, far, False])
        self.span = x
        last = len(self.columns) - 1
        self.dummy_columns = {0, 1, last - 1, last}
        # a dummy on its own diffusion has its inner column tied through the gate pad
        self.tied = {0: 1 if self.columns[2][2] else 0, last: last - 1 if self.columns[last - 1][2] else last}

    def nets(self):
        order = []
        for _, net, _ in self.columns:
            if net not in order:
                order.append(net)
        return order

    def tracks(self):
        """Tracks over the diffusion, the given count of them per net (two by default) and none for a net
        that only the dummies touch, in an order that spreads each net over the height."""
        real = {net for index, (_, net, _) in enumerate(self.columns) if index not in self.dummy_columns}
        share = {net: self.share.get(net, 2) for net in self.nets() if net in real}
        capacity = int((self.width - 0.2 + TRACK_SPACE) // (TRACK_WIDTH + TRACK_SPACE))
        while sum(share.values()) > capacity:
            widest = max(share, key=share.get)
            if share[widest] == 1:
                raise SystemExit(f"{self.width} um fingers leave too few tracks for {sorted(share)}")
            share[widest] -= 1
        slots, used = [], defaultdict(int)
        for _ in range(sum(share.values())):
            net = min(share, key=lambda name: (used[name] + 0.5) / share[name])
            slots.append(net)
            used[net] += 1
        return slots

    def draw(self, canvas, x0, y0, reach):
        """Draws the row with its diffusion from y0 to y0 + width. Reach stretches the tracks of a net."""
        c, w, l = canvas, self.width, self.length
        top = y0 + w

        # diffusion islands
        starts = [column[0] for column in self.columns if column[2]]
        ends = [self.columns[index - 1][0] for index, column in enumerate(self.columns) if column[2] and index] + [self.columns[-1][0]]
        for start, end in zip(starts, ends):
            c.box("activ", x0 + start - 0.15, y0, x0 + end + 0.15, top)
        if self.kind == "p":
            c.box("psd", x0 - 0.45, y0 - 0.30, x0 + self.span + 0.45, top + 0.30)

        # source and drain columns
        for index, (x, net, _) in enumerate(self.columns):
            x += x0
            c.contacts(x - 0.15, y0, x + 0.15, top)
            reach_up = top + 0.71 if index in set(self.tied) | set(self.tied.values()) else top
            c.box("m1", x - 0.13, y0, x + 0.13, reach_up, net)

        # gates
        widen = max(0.0, (0.30 - l) / 2)
        extent = {"top": [], "bottom": []}
        for index, (x, name, gate) in enumerate(self.fingers):
            x += x0
            if name == "dummy":
                c.box("poly", x, y0 - 0.18, x + l, top + BAR[1])
                c.box("poly", x - widen, top + BAR[0], x + l + widen, top + BAR[1])
                centre = x + l / 2
                c.square("cont", centre, top + (BAR[0] + BAR[1]) / 2, 0.16)
                end = 0 if index == 0 else len(self.columns) - 1
                ends = [centre] + [x0 + self.columns[column][0] for column in (end, self.tied[end])]
                c.box("m1", min(ends) - 0.13, top + 0.45, max(ends) + 0.13, top + 0.71, self.rail)
                continue
            side = self.side[gate]
            if side == "top":
                c.box("poly", x, y0 - 0.18, x + l, top + BAR[1])
            else:
                c.box("poly", x, y0 - BAR[1], x + l, top + 0.18)
            extent[side].append((x, gate))
        for side, fingers in extent.items():
            if not fingers:
                continue
            gate = fingers[0][1]
            left, right = fingers[0][0] - widen, fingers[-1][0] + l + widen
            bar = (top + BAR[0], top + BAR[1]) if side == "top" else (y0 - BAR[1], y0 - BAR[0])
            c.box("poly", left, bar[0], right, bar[1])
            for x, _ in fingers:
                c.square("cont", x + l / 2, (bar[0] + bar[1]) / 2, 0.16)
            line = (bar[0] + 0.05, bar[1] - 0.05)
            c.box("m1", fingers[0][0] + l / 2 - 0.18, line[0], fingers[-1][0] + l / 2 + 0.18, line[1], gate)
            track = (top + GATE_TRACK[0], top + GATE_TRACK[1]) if side == "top" else (y0 - GATE_TRACK[1], y0 - GATE_TRACK[0])
            low, high = extend(reach, gate, self.columns[0][0], self.columns[-1][0])
            c.box("m2", x0 + low, track[0], x0 + high, track[1], gate)

        # tracks over the diffusion
        slots = self.tracks()
        pitch = (w - 0.2) / len(slots)
        for slot, net in enumerate(slots):
            bottom = snap(y0 + 0.1 + (slot + 0.5) * pitch - TRACK_WIDTH / 2)
            xs = [x for x, name, _ in self.columns if name == net]
            low, high = extend(reach, net, xs[0], xs[-1])
            c.box("m2", x0 + low - 0.2, bottom, x0 + high + 0.2, bottom + TRACK_WIDTH, net)


def extend(reach, net, low, high):
    """The x range a net's track must cover: its own columns, stretched to absolute points in reach."""
    for point in reach.get(net, ()):
        low, high = min(low, point), max(high, point)
    return low, high


def height(row):
    return row.width + 2 * GATE_TRACK[1]


# arrays

def units_per_row(devices, first, second, rows):
    """Units of two fingers in each row, counting both devices. With an odd count a row holds one
    unit more of one device and the next row one more of the other, so the rows must pair up."""
    count = devices[first]["ng"]
    if devices[second]["ng"] != count or count % 2 or count % rows or (rows % 2 and count // rows % 2):
        raise SystemExit(f"{first} and {second} need equal, even finger counts that {rows} rows can share")
    return count // rows


def pair_rows(devices, first, second, rows=2):
    """ABAB over BABA in units of two fingers, so every unit boundary is the shared source."""
    units = units_per_row(devices, first, second, rows)
    orders = []
    for row in range(rows):
        names = (first, second) if row % 2 == 0 else (second, first)
        orders.append([names[unit % 2] for unit in range(units) for _ in range(2)])
    return orders


def abba_rows(devices, first, second, rows):
    """ABBA interdigitation in units of two fingers, the second row the complement of the first."""
    units = units_per_row(devices, first, second, rows)
    pattern = [(first, second, second, first)[index % 4] for index in range(units)]
    orders = []
    for row in range(rows):
        if row % 2:
            pattern = [second if name == first else first for name in pattern]
        orders.append([name for name in pattern for _ in range(2)])
    return orders


def stack_rows(devices, lower, upper, rows):
    """Series pair in TCCT units, so the middle node stays inside the diffusion. A pair whose
    fingers differ in size gets rows of its own for each device instead."""
    count = devices[lower]["ng"]
    finger = {name: (devices[name]["w"] / devices[name]["ng"], devices[name]["l"]) for name in (lower, upper)}
    if devices[upper]["ng"] == count and count % (2 * rows) == 0 and finger[lower] == finger[upper]:
        units = count // 2 // rows
        return [[name for _ in range(units) for name in (lower, upper, upper, lower)] for _ in range(rows)]
    return split_rows(devices, lower, max(1, rows // 2)) + split_rows(devices, upper, max(1, rows // 2))


def split_rows(devices, name, rows):
    count = devices[name]["ng"]
    return [[name] * (count * (row + 1) // rows - count * row // rows) for row in range(rows)]


def build(devices, orders, rail, kind, tracks=None):
    return [Row(devices, order, rail, kind, tracks) for order in orders]


def width_of(rows):
    return max(row.span for row in rows) + 0.9


def height_of(rows):
    return sum(height(row) for row in rows) + ROW_GAP * (len(rows) - 1)


def within(centre, width, low, high):
    """The left edge of a block of this width centred on centre, kept between low and high."""
    return snap(min(max(centre - width / 2, low), high - width))


def place_rows(canvas, rows, x0, y0, trunks, sides=(), down=None, up=None):
    """Stacks rows upwards from y0, their lowest extent. Each net's tracks cover the trunks of that
    net that cross the row, and reach out to those at the x positions in sides; the outer dummy
    columns of the first and last row run down and up to the ties at those heights."""
    y = y0
    for index, row in enumerate(rows):
        origin = (x0 + 0.45, y + GATE_TRACK[1])
        low, high = y, y + height(row)
        reach = defaultdict(list)
        for net, x, width, bottom, top in trunks:
            inside = x0 < x < x0 + row.span + 0.9
            if bottom < high and top > low and (inside or x in sides):
                reach[net] += [x - width / 2 - origin[0], x + width / 2 - origin[0]]
        row.draw(canvas, *origin, reach)
        for target, wanted in ((down, index == 0), (up, index == len(rows) - 1)):
            if target is None or not wanted:
                continue
            for x in (row.columns[0][0], row.columns[-1][0]):
                canvas.box("m1", origin[0] + x - 0.13, origin[1], origin[0] + x + 0.13, target, row.rail)
        y += height(row) + ROW_GAP


# single fingers

def finger(canvas, kind, x, y, width, length, gate):
    """One finger too narrow for tracks over its diffusion, drain column at x, diffusion from y, with its
    gate contact and Metal1 pad above the diffusion. Returns the source column's x, the gate's centre
    and the diffusion's top."""
    top = y + width
    source_x = x + length + PITCH_EXTRA
    canvas.box("activ", x - 0.15, y, source_x + 0.15, top)
    if kind == "p":
        canvas.box("psd", x - 0.45, y - 0.30, source_x + 0.45, top + 0.30)
    for column in (x, source_x):
        canvas.contacts(column - 0.15, y, column + 0.15, top)
    left, centre = x + 0.19, x + 0.19 + length / 2
    widen = max(0.0, (0.30 - length) / 2)
    canvas.box("poly", left, y - 0.18, left + length, top + BAR[1])
    canvas.box("poly", left - widen, top + BAR[0], left + length + widen, top + BAR[1])
    canvas.square("cont", centre, top + (BAR[0] + BAR[1]) / 2, 0.16)
    canvas.box("m1", centre - 0.18, top + 0.45, centre + 0.18, top + 0.71, gate)
    return source_x, centre, top


# ties

def tie(canvas, kind, net, x0, y0, x1, y1, metal=None):
    """A tie with one row of contacts. The metal box, if given, widens its Metal1 to join a ring."""
    canvas.box("activ", x0, y0, x1, y1)
    if kind == "p":
        canvas.box("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    canvas.contacts(x0, y0, x1, y1)
    if metal is not None:
        canvas.box("m1", *metal, net)
    elif x1 - x0 > y1 - y0:
        canvas.box("m1", x0 + 0.02, y0 + 0.1, x1 - 0.02, y1 - 0.1, net)
    else:
        canvas.box("m1", x0 + 0.1, y0 + 0.02, x1 - 0.1, y1 - 0.02, net)


def well(canvas, net, x0, y0, x1, y1, strips=()):
    """N-well with a tie ring 0.5 um inside its edge and tie strips across it at the given heights."""
    canvas.box("nwell", x0, y0, x1, y1)
    left, bottom, right, top = x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5
    tie(canvas, "n", net, left, bottom, right, bottom + 0.6)
    tie(canvas, "n", net, left, top - 0.6, right, top)
    for x in (left, right - 0.6):
        tie(canvas, "n", net, x, bottom + 0.6, x + 0.6, top - 0.6, (x + 0.1, bottom + 0.1, x + 0.5, top - 0.1))
    for y in strips:
        tie(canvas, "n", net, left + 0.6, y, right - 0.6, y + 0.6, (left + 0.1, y + 0.1, right - 0.1, y + 0.5))


def pads(canvas, net, x, heights):
    """M2 pads on a rail trunk where no other M2 is near, so the Metal1 ties below reach it."""
    for y in heights:
        pad = (snap(x - 0.25), snap(y - 0.25), snap(x + 0.25), snap(y + 0.25))
        near = (pad[0] - 0.3, pad[1] - 0.3, pad[2] + 0.3, pad[3] + 0.3)
        if all(not overlaps(near, box) or (other == net and overlaps(pad, box)) for box, other in canvas.wires["m2"]):
            canvas.box("m2", *pad, net)


def pcell(name, params):
    """A kit PCell made by KLayout, read back through a scratch GDS."""
    layout = pya.Layout()
    layout.dbu = 0.001
    if layout.create_cell(name, "SG13_dev", params) is None:
        raise SystemExit(f"the kit's {name} PCell is not available")
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{name}.gds"
        layout.write(str(path), options)
        tops = gdstk.read_gds(str(path)).top_level()
    if len(tops) != 1:
        raise SystemExit(f"the {name} PCell gave {len(tops)} top cells")
    return tops[0]


def finish(canvas):
    """Closes notches, drops vias and stops on any two nets that meet."""
    canvas.close_notches()
    canvas.vias()
    problems = canvas.shorts()
    if problems:
        for problem in problems:
            print("short:", problem, file=sys.stderr)
        raise SystemExit(f"{len(problems)} places where two nets meet")


def write(cell, output, *others):
    """Writes the cell flattened, with any other cells kept as they are, and prints its size."""
    cell.flatten()
    library = gdstk.Library()
    library.add(cell, *others)
    output.parent.mkdir(parents=True, exist_ok=True)
    # a fixed date keeps the file identical from run to run
    library.write_gds(output, timestamp=datetime.datetime(1970, 1, 1))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, written to {output.relative_to(ROOT)}")
    return x1 - x0, y1 - y0
