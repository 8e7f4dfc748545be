#!/usr/bin/env python3
from drawing import (
    GATE_TRACK, RAIL_WIDTH, ROOT, TRUNK_WIDTH, Canvas, abba_rows, build, finger, finish, gdstk, height_of,
    pads, pair_rows, pcell, place_rows, read_netlist, snap, split_rows, stack_rows, strap_width, tie, well,
    width_of, within, write,
)

NETLIST = ["spice/chatrim_core.spice", "spice/chatrim_stage1.spice", "spice/chatrim_stage2.spice"]
OUTPUT = ROOT / "build/gds/chatrim_core.gds"
TOP = "chatrim_core"
TRACKS = {"vdd": 3, "vss": 3, "tail": 2, "tmid": 1, "n1": 1, "cxb": 1}

# trunk currents in uA, each supply rail taking half of its supply
CURRENT = {"tail": 240, "tmid": 240, "cxa": 270, "cxb": 270, "fmida": 150, "fmidb": 150,
           "a": 150, "n1": 150, "out": 375, "vdd": 470, "vss": 470}


def trunk_width(net, least=TRUNK_WIDTH):
    return strap_width(CURRENT.get(net, 0), least)


def switch(canvas, device, x, y, drain_low, strap_to):
    """A single finger too narrow for tracks over its diffusion, drain column at x, diffusion from y.
    The drain column runs down to drain_low and a Metal2 strap below the diffusion takes the source
    across to the trunk at strap_to. Returns the gate contact's x and the top of its Metal2 pad."""
    drain, gate, source = device["nets"][:3]
    source_x, centre, top = finger(canvas, "n", x, y, snap(device["w"]), device["l"], gate)
    canvas.box("m2", centre - 0.25, top + 0.33, centre + 0.25, top + 0.83, gate)

    # drain down, source across
    strap = y - 1.4
    canvas.box("m1", x - 0.13, drain_low, x + 0.13, top, drain)
    canvas.box("m1", source_x - 0.13, strap, source_x + 0.13, top, source)
    canvas.box("m2", source_x - 0.2, strap, strap_to, strap + 0.5, source)
    return centre, top + 0.83


def main():
    ports, devices = read_netlist(NETLIST, TOP)
    canvas = Canvas(TOP)

    # the pair, tail and bottom mirror in two rows, split by a tie strip, the rest in one
    pair = build(devices, pair_rows(devices, "xpinm", "xpinp", 2), "vdd", "p", TRACKS)
    tail = build(devices, stack_rows(devices, "xptail", "xptcas", 2), "vdd", "p", TRACKS)
    mirror = build(devices, abba_rows(devices, "xnmira", "xnmirb", 2), "vss", "n", TRACKS)
    cascode = build(devices, abba_rows(devices, "xncasa", "xncasb", 1), "vss", "n", TRACKS)
    driver = build(devices, split_rows(devices, "xndrv", 1), "vss", "n", TRACKS)
    fold_cascode = build(devices, abba_rows(devices, "xpfca", "xpfcb", 1), "vdd", "p", TRACKS)
    fold = build(devices, abba_rows(devices, "xpfa", "xpfb", 1), "vdd", "p", TRACKS)
    load = build(devices, split_rows(devices, "xpload", 1), "vdd", "p", TRACKS)
    side, length = devices["xcc"]["w"], devices["xcc"]["l"]

    # left column: tail and pair in the top well, NMOS arrays centred under the pair
    margin = 2.6
    column = max(width_of(mirror), width_of(cascode) + 2.0 + width_of(driver), width_of(tail) + 2.0 + width_of(pair))
    right = snap(margin + column + margin)
    tail_x = margin
    pair_x = snap(tail_x + width_of(tail) + 2.0)
    pair_centre = snap(pair_x + width_of(pair) / 2)
    tail_centre = snap(tail_x + width_of(tail) / 2)
    driver_x = snap(right - margin - width_of(driver))
    cascode_x = within(pair_centre, width_of(cascode), margin, driver_x - 2.0)
    mirror_x = within(pair_centre, width_of(mirror), margin, right - margin)
    n1_x = driver_x - 1.0
    a_x = snap(cascode_x + width_of(cascode) - 3.0)
    out_x = right + 1.0
    vss_left, vss_right = 2.3, right - 2.3

    tie_1 = 1.0
    cascode_y = tie_1 + 1.6
    cascode_top = cascode_y + height_of(cascode)
    tie_2 = cascode_top + 1.0
    mirror_y = tie_2 + 1.6
    tie_mid = mirror_y + height_of(mirror[:len(mirror) // 2]) + 1.0
    mirror_upper_y = tie_mid + 1.6
    tie_3 = mirror_upper_y + height_of(mirror[len(mirror) // 2:]) + 1.0

    # power-down switch above the driver, its drain dropping onto the driver's gate line
    driver_gate = cascode_y + GATE_TRACK[1] + driver[0].width + 0.45
    switch_x = snap(driver_x + width_of(driver) / 2 - 0.25)
    switch_y = snap(cascode_y + height_of(driver) + 1.8)
    pd_x, pd_top = switch(canvas, devices["xnpd"], switch_x, switch_y, driver_gate, vss_right + 0.5)

    # right column: fold cascodes, fold sources and the load in their own well
    well_b = right + 2.5
    rows_x = well_b + 2.6
    fold_cascode_y = 2.4
    fold_cascode_top = fold_cascode_y + height_of(fold_cascode)
    strip_1 = fold_cascode_top + 1.0
    fold_y = strip_1 + 1.6
    fold_top = fold_y + height_of(fold)
    strip_2 = fold_top + 1.0
    load_y = strip_2 + 1.6
    well_b_top = load_y + height_of(load) + 2.4
    fold_cascode_centre = snap(rows_x + width_of(fold_cascode) / 2)
    vbpl_x = rows_x + 1.5

    # top well over both columns, with Cc at its right end above the load
    well_a = max(tie_3 + 1.6, well_b_top + 2.0)
    band_y = well_a + 2.4
    strip_a = band_y + max(height_of(tail[:len(tail) // 2]), height_of(pair[:len(pair) // 2])) + 1.0
    upper_y = strip_a + 1.6
    rows_top = upper_y + max(height_of(tail[len(tail) // 2:]), height_of(pair[len(pair) // 2:]))
    cell_top = max(rows_top + 2.4, well_a + length + 3.2)
    cell_right = snap(max(rows_x + max(width_of(fold_cascode), width_of(fold), width_of(load)) + 2.6,
                          vbpl_x + 5.5 + side + 1.6))
    cap_x = snap(cell_right - 1.6 - side)
    cap_y = snap(cell_top - 1.6 - length)

    # trunks on Metal3, known before the rows so that the tracks reach them
    trunks = [
        ("cxa", pair_centre - 1.0, cascode_y, cell_top), ("cxb", pair_centre + 1.0, cascode_y, cell_top),
        ("inm", pair_centre - 3.0, band_y, cell_top), ("inp", pair_centre + 3.0, band_y, cell_top),
        ("tail", pair_x - 1.0, band_y, rows_top), ("tmid", tail_centre + 0.6, band_y, rows_top),
        ("vbp", tail_centre - 2.0, band_y, cell_top), ("vbpc", tail_centre - 3.2, band_y, cell_top),
        ("a", a_x, cascode_y, cascode_top), ("n1", n1_x, cascode_y, cascode_top),
        ("pd", pd_x, 0.0, pd_top),
        ("out", out_x, cascode_y, cell_top),
        ("a", rows_x + 1.5, fold_cascode_y, fold_cascode_top),
        ("n1", rows_x + 3.5, fold_cascode_y, fold_cascode_top),
        ("fmida", fold_cascode_centre - 1.0, fold_cascode_y, fold_top),
        ("fmidb", fold_cascode_centre + 1.0, fold_cascode_y, fold_top),
        ("vbpfc", fold_cascode_centre + 4.0, 0.0, fold_cascode_top),
        ("vbpf", snap(rows_x + width_of(fold) - 3.0), 0.0, fold_top),
        ("vbpl", vbpl_x, load_y, cell_top),
    ]
    trunks = [(net, snap(x), trunk_width(net), low, high) for net, x, low, high in trunks]
    vdd_left, vdd_well_b, vdd_right = 0.8, well_b + 0.8, cell_right - 0.8
    rails = [("vdd", vdd_left, well_a, cell_top), ("vdd", vdd_well_b, 0.0, well_b_top),
             ("vdd", vdd_right, 0.0, cell_top), ("vss", vss_left, 0.0, tie_3 + 0.6), ("vss", vss_right, 0.0, tie_3 + 0.6)]
    trunks += [(net, x, trunk_width(net, RAIL_WIDTH), low, high) for net, x, low, high in rails]

    # wells and ties
    well(canvas, "vdd", well_b, 0.0, cell_right, well_b_top, strips=[strip_1, strip_2])
    well(canvas, "vdd", 0.0, well_a, cell_right, cell_top, strips=[strip_a])
    for y in (tie_1, tie_2, tie_mid, tie_3):
        tie(canvas, "p", "vss", 1.5, y, right - 1.5, y + 0.6)

    # device rows
    place_rows(canvas, cascode, cascode_x, cascode_y, trunks, (n1_x,), tie_1 + 0.3, tie_2 + 0.3)
    place_rows(canvas, driver, driver_x, cascode_y, trunks, (n1_x, vss_right, out_x), tie_1 + 0.3)
    place_rows(canvas, mirror[:len(mirror) // 2], mirror_x, mirror_y, trunks, (vss_left, vss_right), tie_2 + 0.3, tie_mid + 0.3)
    place_rows(canvas, mirror[len(mirror) // 2:], mirror_x, mirror_upper_y, trunks, (vss_left, vss_right), tie_mid + 0.3, tie_3 + 0.3)
    place_rows(canvas, fold_cascode, rows_x, fold_cascode_y, trunks, (), 0.8, strip_1 + 0.3)
    place_rows(canvas, fold, rows_x, fold_y, trunks, (vdd_well_b, vdd_right), strip_1 + 0.3, strip_2 + 0.3)
    place_rows(canvas, load, rows_x, load_y, trunks, (vdd_well_b, vdd_right, out_x), strip_2 + 0.3, well_b_top - 0.8)
    for lower, y, down, up in ((True, band_y, well_a + 0.8, strip_a + 0.3), (False, upper_y, strip_a + 0.3, cell_top - 0.8)):
        for rows, x, sides in ((tail, tail_x, (vdd_left, pair_x - 1.0)), (pair, pair_x, (pair_x - 1.0,))):
            half = rows[:len(rows) // 2] if lower else rows[len(rows) // 2:]
            place_rows(canvas, half, x, y, trunks, sides, down, up)
    for net, x, width, low, high in trunks:
        canvas.wire("m3", net, False, x, low, high, width)

    # the cascodes reach the fold cascodes on Metal4
    canvas.wire("m4", "a", True, fold_cascode_y + 3.0, a_x - 0.5, rows_x + 2.0, trunk_width("a"))
    canvas.wire("m4", "n1", True, fold_cascode_y + 5.0, n1_x - 0.5, rows_x + 4.0, trunk_width("n1"))

    # compensation capacitor above the load, both plates reached from the left
    mim = pcell("cmim", {"w": f"{side:.3f}u", "l": f"{length:.3f}u"})
    canvas.cell.add(gdstk.Reference(mim, (cap_x, cap_y)))
    canvas.box("m5", cap_x - 2.6, cap_y + 4.0, cap_x - 0.6, cap_y + 7.0, "cxb")
    canvas.box("m4", cap_x - 2.6, cap_y + 4.0, cap_x - 1.0, cap_y + 7.0, "cxb")
    canvas.wire("m4", "cxb", True, cap_y + 5.5, pair_centre + 0.5, cap_x - 2.0, 1.0)
    tab = snap(cap_y + length - 8.0)
    canvas.box("tm1", cap_x - 4.2, tab, cap_x + 1.0, tab + 3.0)
    canvas.box("m5", cap_x - 3.8, tab + 0.3, cap_x - 2.2, tab + 2.7, "out")
    canvas.box("m4", cap_x - 3.8, tab + 0.3, cap_x - 2.2, tab + 2.7, "out")
    canvas.wire("m4", "out", True, tab + 1.5, out_x - 0.5, cap_x - 3.0, 1.0)
    for y in (tab + 0.8, tab + 2.2):
        canvas.square("tv1", cap_x - 3.0, y, 0.42)

    # rail trunks meet the ties through pads
    ring_b = [0.8 + 3.0 * step for step in range(int(well_b_top // 3.0))]
    ring_b += [well_b_top - 0.8, strip_1 + 0.3, strip_2 + 0.3]
    ring_a = [well_a + 0.8 + 3.0 * step for step in range(int((cell_top - well_a) // 3.0))]
    ring_a += [cell_top - 0.8, strip_a + 0.3]
    pads(canvas, "vdd", vdd_left, ring_a)
    pads(canvas, "vdd", vdd_well_b, ring_b)
    pads(canvas, "vdd", vdd_right, ring_a + ring_b)
    for x in (vss_left, vss_right):
        pads(canvas, "vss", x, [tie + 0.3 for tie in (tie_1, tie_2, tie_mid, tie_3)])

    finish(canvas)

    # labels: ports at the top and bottom edges, probed nets on their trunks
    where = {net: (x, low, high) for net, x, _, low, high in trunks}
    place = {}
    for net in ports:
        if net not in where:
            raise SystemExit(f"port {net} has no trunk to carry its label")
        x, low, high = where[net]
        place[net] = (x, high - 0.3) if high == cell_top else (x, low + 0.3)
    for net in ports:
        canvas.label("m3", *place[net], net, True)
    for net in ("n1", "a", "tail"):
        x, low, _ = where[net]
        canvas.label("m3", x, low + 1.0, net, False)

    write(canvas.cell, OUTPUT)

if __name__ == "__main__":
    main()
