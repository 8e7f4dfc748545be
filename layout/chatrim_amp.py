#!/usr/bin/env python3
import sys

from drawing import LAYERS, ROOT, Canvas, finger, finish, gdstk, read_netlist, snap, strap_width, tie, write

NETLIST = ["spice/chatrim_amp.spice"]
OUTPUT = ROOT / "build/gds/chatrim_amp.gds"
TOP = "chatrim_amp"
EXTERNAL = ["vdd", "vss", "ibias", "pd", "inp", "out", "trim_en", "code5", "code4", "code3", "code2", "code1",
            "code0", "det", "tap", "fb"]

# leaves left to right above the core, each with its gap to the next
ROW = [("chatrim_bias", 6.0), ("chatrim_switch", 6.0), ("chatrim_trimdac", 6.0), ("chatrim_divider", 0.0)]
ALIGNED = ("chatrim_switch", "inm")

# channel tracks from the core upwards, and the nets that go on down the left side to the core's lower edge
TRACKS = ["cxb", "cxa", "vbpc", "vbp", "inp", "vbpl", "out", "vdd", "vss", "tap", "fb", "det", "trim_en",
          "code0", "code1", "code2", "code3", "code4", "code5", "vbpd", "ibias", "pd", "vbpfc", "vbpf"]
DOWN = ["vss", "pd", "vbpfc", "vbpf"]

# currents in uA, for the widths of the rails and of out, which also feeds the divider and the load
CURRENT = {"vdd": 700, "vss": 700, "out": 300}
SUPPLIES = ("vdd", "vss")
SPACE = 0.6
# feedback and input nets kept further from their neighbours, since every fF on them loads the tap
CLEAR = {"inp": 1.5, "tap": 1.5, "fb": 1.5}
SIDE_PITCH = 3.0
MARGIN = 3.0
PIN_DEPTH = 2.0
TIE_PITCH = 3.0
BOUNDARY = (189, 4)


def width(net):
    return strap_width(CURRENT.get(net, 0), 1.5 if net in SUPPLIES else 0.5)


def load(name):
    path = ROOT / "build/gds" / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"{path} is missing, draw the block first")
    tops = gdstk.read_gds(str(path)).top_level()
    if len(tops) != 1 or tops[0].name != name:
        raise SystemExit(f"{path} must hold the one top cell {name}")
    return tops[0]


def pins(cell):
    """Each port label with the Metal3 trunk under it: net, x, trunk width, and whether it is at the top edge."""
    (_, low), (_, high) = cell.bounding_box()
    trunks = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS["m3"]]
    found = []
    for label in cell.labels:
        if (label.layer, label.texttype) != (LAYERS["m3"][0], 2):
            continue
        x, y = label.origin
        under = [box for box in trunks if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
        ends = [box for box in under if abs(box[0][1] - low) < 0.1 or abs(box[1][1] - high) < 0.1]
        if not ends:
            raise SystemExit(f"{cell.name}: the port {label.text} has no Metal3 trunk at an edge")
        box = max(ends, key=lambda box: box[1][1] - box[0][1])
        found.append((label.text, snap((box[0][0] + box[1][0]) / 2), snap(box[1][0] - box[0][0]),
                      abs(box[1][1] - high) < 0.1))
    return found


def main():
    core = load("chatrim_core")
    leaves = {name: load(name) for name, _ in ROW}
    (core_x0, core_y0), (core_x1, core_y1) = core.bounding_box()
    core_pins = pins(core)

    # leaf positions, the aligned leaf's pin over the core's own
    widths = {name: cell.bounding_box()[1][0] - cell.bounding_box()[0][0] for name, cell in leaves.items()}
    offsets, x = {}, 0.0
    for name, gap in ROW:
        offsets[name] = x - leaves[name].bounding_box()[0][0]
        x += widths[name] + gap
    anchor, net = ALIGNED
    leaf_x = next(x for pin, x, _, top in pins(leaves[anchor]) if pin == net and not top) + offsets[anchor]
    core_pin_x = next(x for pin, x, _, top in core_pins if pin == net and top)
    shift = core_pin_x - leaf_x
    offsets = {name: snap(offset + shift) for name, offset in offsets.items()}

    # heights: lower channel, core, upper channel, leaves
    pitch = {net: width(net) + SPACE for net in TRACKS}
    lower = [net for net in reversed(TRACKS) if net in DOWN]
    lower_y, y = {}, MARGIN
    for net in lower:
        lower_y[net] = snap(y + width(net) / 2)
        y += pitch[net]
    core_y = snap(y + MARGIN - core_y0)
    core_top = core_y + core_y1
    track_y, y = {}, core_top + MARGIN
    for net in TRACKS:
        y += CLEAR.get(net, 0.0)
        track_y[net] = snap(y + width(net) / 2)
        y += pitch[net] + CLEAR.get(net, 0.0)
    leaf_y = snap(y + MARGIN)

    # left side column for the nets that reach the core's lower edge, outermost from the highest track
    side_x = {net: snap(MARGIN + index * SIDE_PITCH) for index, net in enumerate(lower)}
    left_edge = MARGIN + len(lower) * SIDE_PITCH + MARGIN
    low_x = min([core_x0] + [offsets[name] + leaves[name].bounding_box()[0][0] for name in leaves])
    dx = snap(left_edge - low_x)
    core_origin = (snap(dx), core_y)
    origins = {name: (snap(offsets[name] + dx), leaf_y - leaves[name].bounding_box()[0][1]) for name in leaves}
    right = max([core_origin[0] + core_x1] + [origins[name][0] + leaves[name].bounding_box()[1][0] for name in leaves])
    cell_right = snap(right + MARGIN + PIN_DEPTH)

    canvas = Canvas(TOP)
    canvas.cell.add(gdstk.Reference(core, core_origin))
    for name, origin in origins.items():
        canvas.cell.add(gdstk.Reference(leaves[name], origin))

    # stubs from every pin to its track
    stubs = []
    for net, x, size, top in core_pins:
        x = snap(x + core_origin[0])
        if top:
            stubs.append((net, x, size, core_top, track_y, "core"))
        elif net in lower_y:
            stubs.append((net, x, size, core_y, lower_y, "core"))
    for name, cell in leaves.items():
        for net, x, size, top in pins(cell):
            if top:
                raise SystemExit(f"{name}: the port {net} must reach the lower edge")
            stubs.append((net, snap(x + origins[name][0]), size, leaf_y, track_y, name))
    spans = {}
    for net, x, size, edge, tracks, owner in stubs:
        if net == ALIGNED[1]:
            low, high = core_top, leaf_y
        elif net not in tracks:
            raise SystemExit(f"{owner}: the net {net} has no track")
        else:
            low, high = min(edge, tracks[net] - width(net) / 2), max(edge, tracks[net] + width(net) / 2)
            spans.setdefault((net, tracks is lower_y), []).append(x)
        canvas.wire("m3", net, False, x, low, high, size)

    # tracks, with the side column and the pins at the right edge
    for (net, down), xs in spans.items():
        low, high = min(xs) - width(net) / 2, max(xs) + width(net) / 2
        if net in side_x:
            low = side_x[net] - width(net) / 2
        if net in EXTERNAL and not down:
            high = cell_right
        canvas.wire("m4", net, True, (lower_y if down else track_y)[net], low, high, width(net))
    for net, x in side_x.items():
        canvas.wire("m4", net, False, x, lower_y[net] - width(net) / 2, track_y[net] + width(net) / 2, width(net))
    # antenna ties under their tracks near the right edge: each drain joins its track through a stack,
    # and source and gate drop on Metal2 to the vss track, where a substrate tie runs under them
    _, devices = read_netlist(NETLIST, TOP)
    ties = sorted((device for device in devices.values() if device["nets"][1:] == ["vss", "vss", "vss"]
                   and device["model"] == "sg13_lv_nmos"), key=lambda device: track_y[device["nets"][0]])
    first = snap(cell_right - PIN_DEPTH - 4.0)
    vss_y = track_y["vss"]
    for index, device in enumerate(ties):
        net, x, y = device["nets"][0], snap(first - index * TIE_PITCH), track_y[device["nets"][0]]
        source_x, centre, top = finger(canvas, "n", x, snap(y - device["w"] / 2), snap(device["w"]), device["l"], "vss")
        canvas.box("m1", x - 0.13, y - device["w"] / 2, x + 0.13, top, net)
        for metal in ("m1", "m2", "m3"):
            canvas.box(metal, x - 0.3, y - 0.3, x + 0.3, y + 0.3, net)
        canvas.box("m1", source_x - 0.13, y - device["w"] / 2, source_x + 0.13, top + 0.71, "vss")
        canvas.box("m1", centre - 0.18, top + 0.45, source_x + 0.13, top + 0.71, "vss")
        canvas.box("m2", source_x - 0.13, vss_y - 0.3, source_x + 0.13, top + 0.71, "vss")
    low = snap(first - (len(ties) - 1) * TIE_PITCH - 1.0)
    tie(canvas, "p", "vss", low, vss_y - 0.3, first + 2.0, vss_y + 0.3)
    for metal in ("m2", "m3"):
        canvas.box(metal, low, vss_y - 0.3, first + 2.0, vss_y + 0.3, "vss")
    finish(canvas)

    # ports at the right edge, the leaves' labels kept as text
    canvas.cell.flatten()
    labels = [label for label in canvas.cell.labels]
    canvas.cell.remove(*labels, *[polygon for polygon in canvas.cell.polygons if polygon.datatype == 2])
    for label in labels:
        if label.texttype == 2:
            canvas.cell.add(gdstk.Label(label.text, label.origin, layer=label.layer, texttype=25))
    for net in EXTERNAL:
        if net not in track_y:
            raise SystemExit(f"port {net} has no track")
        y, half = track_y[net], width(net) / 2
        canvas.cell.add(gdstk.rectangle((cell_right - PIN_DEPTH, y - half), (cell_right, y + half), LAYERS["m4"][0], 2))
        canvas.cell.add(gdstk.Label(net, (snap(cell_right - PIN_DEPTH / 2), y), layer=LAYERS["m4"][0], texttype=2))
    (_, _), (_, top) = canvas.cell.bounding_box()
    canvas.cell.add(gdstk.rectangle((0, 0), (cell_right, snap(top + MARGIN)), *BOUNDARY))
    write(canvas.cell, OUTPUT)


if __name__ == "__main__":
    sys.exit(main())
