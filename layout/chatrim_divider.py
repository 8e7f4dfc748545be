#!/usr/bin/env python3
from drawing import ROOT, RAIL_WIDTH, Canvas, finish, gdstk, pcell, read_netlist, snap, strap_width, tie, write

NETLIST = ["spice/chatrim_divider.spice"]
OUTPUT = ROOT / "build/gds/chatrim_divider.gds"
TOP = "chatrim_divider"

# the lower leg in the middle, the upper units three each side, a dummy at each end
ORDER = ["dummy", "xr1", "xr2", "xr3", "xr8", "xr7", "xr6", "xr5", "xr4", "dummy"]
CHAIN = ["xr1", "xr2", "xr3", "xr4", "xr5", "xr6", "xr7", "xr8"]
GAP = 1.0
CURRENT = 100

# Metal1 of the rppd PCell's lower head, from the body's lower end
HEAD = (-0.43, -0.13)


def unit_cell(device):
    unit = pcell("rppd", {"w": f"{device['w']:.3f}u", "l": f"{device['l']:.3f}u", "b": "0"})
    # the PCell's own texts would name nets in the extraction
    unit.remove(*unit.labels)
    return unit


def ends(devices):
    """Bottom and top net of every unit, the chain folding at each end so that neighbours share a head."""
    sides, side = {}, 0
    previous = None
    for name in CHAIN:
        first, second = devices[name]["nets"][:2]
        if previous is not None and previous not in (first, second):
            raise SystemExit(f"{name} does not continue the chain")
        if previous == second:
            first, second = second, first
        sides[name] = (first, second) if side == 0 else (second, first)
        previous, side = second, 1 - side
    return sides


def main():
    ports, devices = read_netlist(NETLIST, TOP)
    canvas = Canvas(TOP)
    unit = unit_cell(devices["xr1"])
    width, length = devices["xr1"]["w"], devices["xr1"]["l"]
    pitch = snap(width + GAP)
    sides = ends(devices)

    # row of units, heads on Metal1
    row_x, row_y = 0.2, 2.0
    heads = {}
    for slot, name in enumerate(ORDER):
        x = snap(row_x + slot * pitch)
        canvas.cell.add(gdstk.Reference(unit, (x, row_y)))
        bottom, top = sides.get(name, ("vss", "vss"))
        heads.setdefault(bottom, []).append((slot, 0))
        heads.setdefault(top, []).append((slot, 1))
    row_right = snap(row_x + (len(ORDER) - 1) * pitch + width)
    head_y = {0: (row_y + HEAD[0], row_y + HEAD[1]), 1: (row_y + length - HEAD[1], row_y + length - HEAD[0])}

    def left(slot):
        return snap(row_x + slot * pitch)

    def centre(slot):
        return snap(left(slot) + width / 2)

    for net, places in heads.items():
        for slot, side in places:
            canvas.box("m1", left(slot) + 0.02, head_y[side][0], left(slot) + width - 0.02, head_y[side][1], net)
        slots = sorted(slot for slot, _ in places)
        if net == "vss" or len(places) < 2:
            continue
        same_side = len({side for _, side in places}) == 1
        side = places[0][1]
        metal = "m1" if same_side and slots[-1] - slots[0] == len(slots) - 1 else "m2"
        canvas.box(metal, left(slots[0]) + 0.02, head_y[side][0], left(slots[-1]) + width - 0.02, head_y[side][1], net)

    # substrate tie and vss rail along the bottom
    rail = (0.25, 0.75)
    tie(canvas, "p", "vss", row_x, 0.2, row_right, 0.8)
    canvas.box("m2", row_x, rail[0], row_right, rail[1], "vss")
    for slot, name in enumerate(ORDER):
        if name == "dummy":
            canvas.box("m1", centre(slot) - 0.5, rail[0], centre(slot) + 0.5, head_y[1][1], "vss")

    # feedback capacitor right of the row, bottom plate on tap
    cap_width, cap_length = devices["xcf"]["w"], devices["xcf"]["l"]
    cap_x, cap_y = snap(row_right + 1.0 + 0.6), 0.6
    mim = pcell("cmim", {"w": f"{cap_width:.3f}u", "l": f"{cap_length:.3f}u"})
    canvas.cell.add(gdstk.Reference(mim, (cap_x, cap_y)))

    # top plate tab over the row's end, out reached on Metal4 above the row
    tab = snap(cap_y + cap_length - 8.0)
    out_y = tab + 1.5
    canvas.box("tm1", cap_x - 4.2, tab, cap_x + 1.0, tab + 3.0)
    canvas.box("m5", cap_x - 3.8, tab + 0.3, cap_x - 2.2, tab + 2.7, "out")
    canvas.box("m4", cap_x - 3.8, tab + 0.3, cap_x - 2.2, tab + 2.7, "out")
    for y in (tab + 0.8, tab + 2.2):
        canvas.square("tv1", cap_x - 3.0, y, 0.42)

    # trunks: out at its unit, vss under the lower leg, tap in the gap between its two units
    signal = strap_width(CURRENT)
    out_slot = next(slot for slot, side in heads["out"])
    vss_slot = next(slot for slot, side in heads["vss"] if ORDER[slot] != "dummy")
    tap_slots = sorted(slot for slot, _ in heads["tap"])
    trunks = {
        "out": (centre(out_slot), signal, out_y + 0.5),
        "vss": (centre(vss_slot), strap_width(CURRENT, RAIL_WIDTH), head_y[0][1]),
        "tap": (snap((left(tap_slots[-1]) + left(tap_slots[0]) + width) / 2), signal, head_y[0][1] + 0.4),
    }
    for net in ports:
        x, trunk, top = trunks[net]
        canvas.wire("m3", net, False, x, 0.0, top, trunk)
        canvas.box("m2", x - 0.5, head_y[0][0] - 0.1, x + 0.5, head_y[0][1] + 0.1, net)

    # out over the row to the tab, tap along the lower heads to the bottom plate
    canvas.wire("m4", "out", True, out_y, trunks["out"][0] - 0.5, cap_x - 3.0, 1.0)
    tap_x, _, tap_top = trunks["tap"]
    strap = (head_y[0][0] - 0.1, tap_top)
    canvas.box("m4", tap_x - 0.4, strap[0], tap_x + 0.4, strap[1], "tap")
    canvas.box("m5", tap_x - 0.4, strap[0], cap_x, strap[1], "tap")

    finish(canvas)
    for net in ports:
        canvas.label("m3", trunks[net][0], 0.3, net, True)

    write(canvas.cell, OUTPUT)


if __name__ == "__main__":
    main()
