#!/usr/bin/env python3
import re

from drawing import (
    BAR, GATE_TRACK, PITCH_EXTRA, RAIL_WIDTH, ROOT, TRUNK_WIDTH, Canvas, build, finger, finish, gdstk, height, pads,
    pcell, place_rows, read_netlist, snap, strap_width, tie, well, width_of, write,
)

NETLIST = ["spice/chatrim_bias.spice"]
OUTPUT = ROOT / "build/gds/chatrim_bias.gds"
TOP = "chatrim_bias"
BUS_PITCH = 0.6
BUS_WIDTH = 0.3
JUMPER_WIDTH = 0.5

# rail currents in uA: the copies, the reference and the pmos diodes that feed them
CURRENT = {"vdd": 90, "vss": 90}


def multipliers(files):
    """m of every instance, which read_netlist leaves out."""
    found = {}
    for name in files:
        for line in (ROOT / name).read_text().lower().splitlines():
            match = re.match(r"\s*(x\S+)\s.*\bm=(\d+)", line)
            if match:
                found[match[1]] = int(match[2])
    return found


def tie_rail_columns(canvas, row, origin):
    """Joins a rail column that the row shares with an end dummy to the dummy's outer column,
    below the diffusion. Row gives the rail no track when no inner column carries it, and that
    column would float otherwise."""
    last = len(row.columns) - 1
    if row.rail in row.tracks():
        return
    for inner, outer in ((1, 0), (last - 1, last)):
        if row.columns[inner][1] != row.rail or row.tied[outer] == inner:
            continue
        low, high = sorted((origin[0] + row.columns[inner][0], origin[0] + row.columns[outer][0]))
        y = origin[1]
        canvas.box("m1", low - 0.13, y - 0.71, high + 0.13, y - 0.45, row.rail)
        for x in (low, high):
            canvas.box("m1", x - 0.13, y - 0.71, x + 0.13, y, row.rail)


def place(canvas, rows, x, y, trunks, sides=(), down=None, up=None):
    place_rows(canvas, rows, x, y, trunks, sides, down, up)
    for row in rows:
        tie_rail_columns(canvas, row, (x + 0.45, y + GATE_TRACK[1]))
        y += height(row)


def diode_strip(canvas, x, y, count, width, length, gate, rail):
    """An even count of PMOS diode fingers on one diffusion between two dummies, too narrow for
    tracks. The gate line above joins the drain columns, the rail bar below the source columns and
    the dummy gates. Returns the heights of the gate line and the rail bar and the outer columns."""
    if count % 2:
        raise SystemExit(f"a diode strip needs an even finger count, not {count}")
    pitch = length + PITCH_EXTRA
    columns = [x + index * pitch for index in range(count + 3)]
    nets = [rail] + [rail if index % 2 else gate for index in range(1, count + 2)] + [rail]
    top = y + width
    canvas.box("activ", columns[0] - 0.15, y, columns[-1] + 0.15, top)
    canvas.box("psd", columns[0] - 0.45, y - 0.30, columns[-1] + 0.45, top + 0.30)
    for column, net in zip(columns, nets):
        canvas.contacts(column - 0.15, y, column + 0.15, top)
        if net == gate:
            canvas.box("m1", column - 0.13, y, column + 0.13, top + 0.71, net)
        else:
            canvas.box("m1", column - 0.13, y - 0.71, column + 0.13, top, net)

    # gates: real ones up to the gate bar, dummies down to the rail bar
    for index in range(count + 2):
        left = columns[index] + 0.19
        if index in (0, count + 1):
            canvas.box("poly", left, y - BAR[1], left + length, top + 0.18)
            canvas.square("cont", left + length / 2, y - (BAR[0] + BAR[1]) / 2, 0.16)
        else:
            canvas.box("poly", left, y - 0.18, left + length, top + BAR[1])
            canvas.square("cont", left + length / 2, top + (BAR[0] + BAR[1]) / 2, 0.16)
    first, last = columns[1] + 0.19, columns[count] + 0.19 + length
    canvas.box("poly", first, top + BAR[0], last, top + BAR[1])
    canvas.box("m1", first + length / 2 - 0.18, top + 0.45, last - length / 2 + 0.18, top + 0.71, gate)
    canvas.box("m1", columns[0] - 0.13, y - 0.71, columns[-1] + 0.13, y - 0.45, rail)
    return top + 0.58, y - 0.58, columns[0], columns[-1]


def single(canvas, device, x, y, kind, source_to, drain_to, gate_to):
    """One narrow finger, drain column at x. Its source and drain columns drop to the heights
    given, below the diffusion, and its gate rises from a contact above it to gate_to."""
    drain, gate, source = device["nets"][:3]
    source_x, centre, top = finger(canvas, kind, x, y, snap(device["w"]), device["l"], gate)
    canvas.box("m1", x - 0.13, drain_to - 0.15, x + 0.13, top, drain)
    canvas.box("m1", source_x - 0.13, source_to - 0.15, source_x + 0.13, top, source)
    canvas.box("m1", centre - 0.13, top + 0.45, centre + 0.13, gate_to + 0.15, gate)
    return source_x


def buses(canvas, heights, spans):
    """Horizontal Metal2 lines, one a net, from each net's leftmost to its rightmost point."""
    for net, y in heights.items():
        low, high = min(spans[net]), max(spans[net])
        canvas.wire("m2", net, True, y, low - 0.3, high + 0.3, BUS_WIDTH)


def main():
    ports, devices = read_netlist(NETLIST, TOP)
    for name, count in multipliers(NETLIST).items():
        devices[name]["w"] *= count
        devices[name]["ng"] *= count
    canvas = Canvas(TOP)

    # nmos rows: the copies on ngate with their reference in one row, the cascodes above
    bottom = build(devices, [["xnload", "xntail", "xnfold", "xnref", "xndac", "xnload", "xnload"]], "vss", "n")
    cascode_a = build(devices, [["xncref", "xntailc", "xnfoldc"]], "vss", "n")
    cascode_b = build(devices, [["xnloadc"] * 3 + ["xndacc"]], "vss", "n")
    fold_cascode_gate = build(devices, [["xnfc"]], "vss", "n")
    tail_cascode_gate = build(devices, [["xnpc"]], "vss", "n")

    # pmos rows
    tail = build(devices, [["xptref", "xptcas"]], "vdd", "p")
    fold_cascode = build(devices, [["xpfcas"]], "vdd", "p")
    load = build(devices, [["xpload"] * 2], "vdd", "p")
    switch = build(devices, [["xpsw"]], "vdd", "p")
    fold = build(devices, [["xpfref"]], "vdd", "p")
    tail_gate = build(devices, [["xppc"]], "vdd", "p")
    fold_gate = build(devices, [["xpfc"]], "vdd", "p")
    dac = devices["xpdac"]
    dac_fingers, dac_strips = dac["ng"] // 4, 4

    # columns
    margin, gap = 2.6, 2.0
    bottom_x = margin
    fold_cascode_gate_x = snap(bottom_x + width_of(bottom) + gap)
    cascode_a_x = margin
    cascode_b_x = snap(cascode_a_x + width_of(cascode_a) + gap)
    pull_n_x = snap(cascode_b_x + width_of(cascode_b) + gap)
    tail_x = margin
    fold_cascode_x = snap(tail_x + width_of(tail) + gap)
    load_x = snap(fold_cascode_x + width_of(fold_cascode) + gap)
    switch_x = snap(load_x + width_of(load) + gap)
    fold_x = snap(switch_x + width_of(switch) + gap)
    dac_end = margin + 0.45 + (dac_fingers + 2) * (dac["l"] + PITCH_EXTRA) + 0.45
    gate_rows_x = snap(dac_end + 1.0)
    right = snap(max(fold_cascode_gate_x + width_of(fold_cascode_gate), fold_x + width_of(fold),
                     gate_rows_x + width_of(fold_gate)) + 2.2)

    # heights: three nmos bands between substrate ties, then the well
    tie_1 = 1.0
    bottom_y = tie_1 + 1.6
    tie_2 = snap(bottom_y + height(bottom[0]) + 1.0)
    cascode_y = tie_2 + 1.6
    tie_3 = snap(cascode_y + height(cascode_a[0]) + 1.0)
    well_y = tie_3 + 1.6
    tail_y = well_y + 2.4
    strip_1 = snap(tail_y + max(height(row[0]) for row in (tail, fold_cascode, load, switch, fold)) + 1.0)
    dac_y = strip_1 + 1.6
    dac_pitch = 3.0
    dac_top = dac_y + 0.83 + (dac_strips - 1) * dac_pitch + dac["w"] / dac["ng"] + 0.83
    fold_gate_y = snap(dac_y + height(tail_gate[0]) + 1.0)
    strip_2 = snap(max(dac_top, fold_gate_y + height(fold_gate[0])) + 1.0)

    # power-down pulls: nmos under the cascodes, pmos in a band of their own on their lines' trunks
    pull_n_bus = {"pdb": snap(tie_2 + 0.89), "ncas": snap(tie_2 + 0.89 + BUS_PITCH),
                  "ngate": snap(tie_2 + 0.89 + 2 * BUS_PITCH)}
    pull_n_active = snap(tie_2 + 2.75)
    pull_n_gate = snap(pull_n_active + 0.3 + 1.4)
    pull_pad = snap(strip_2 + 1.3)
    pull_p_active = snap(pull_pad + 0.6)
    pull_gate_bus = {"pd": snap(pull_p_active + 0.6 + 1.2), "pdb": snap(pull_p_active + 0.6 + 1.2 + BUS_PITCH)}
    cell_top = snap(pull_gate_bus["pdb"] + 0.3 + 1.8)

    # resistor column right of the well
    resistor_x = snap(right + 1.5)
    resistor_y = 1.0
    outside = snap(right + 0.4)

    # trunks on Metal3: (net, x, bottom, top); ports start at the bottom edge
    origin = {"a": cascode_a_x + 0.45, "b": cascode_b_x + 0.45, "fc": fold_cascode_x,
              "switch": switch_x + 0.45, "pull": pull_n_x}
    jumper = {"vbpf_port": 0.5, "ncas": snap(tie_3 - 0.1), "vbpc": snap(tie_3 + 0.7), "vbpfc": snap(tie_3 + 1.5),
              "pfmid": snap(well_y + 0.7), "vbpf": snap(strip_1 - 0.9), "switch_ncas": snap(tail_y + 1.0),
              "ibias": snap(tail_y + 1.8)}
    cascode_top = cascode_y + height(cascode_a[0])
    reach = {net: pull_pad + 0.3 for net in ("vbp", "vbpc", "vbpl", "vbpd", "vbpf", "vbpfc")}
    reach.update({net: y + 0.3 for net, y in pull_gate_bus.items()})
    fold_top_gate = tail_y + height(fold[0])
    switch_top = tail_y + height(switch[0])
    vbpfc_port = snap(gate_rows_x + 0.6)
    vbpc_gate = snap(gate_rows_x + 2.6)
    # pd reaches no diffusion here, so one trunk through the switch row joins all its gates below
    # Metal4; joining the switch through a Metal4 link broke the antenna ratio of the small gates
    pd_x = snap(origin["switch"] + 0.3)
    trunks = [
        ("vbpc", margin + 0.4, 0.0, tail_y + 0.5),
        ("nref", origin["a"] + 0.75, bottom_y, cascode_top),
        ("vbp", origin["a"] + 1.95, 0.0, reach["vbp"]),
        ("ntail", origin["a"] + 2.75, bottom_y, cascode_top),
        ("nfold", origin["a"] + 3.55, bottom_y, cascode_top),
        ("ngate", origin["a"] + 4.35, bottom_y, cascode_top),
        ("vbpf", snap(cascode_b_x - gap / 2), jumper["vbpf_port"] - 0.25, reach["vbpf"]),
        ("vbpfc", snap(origin["fc"] + 3.0), jumper["vbpfc"] - 0.25, tail_y + height(fold_cascode[0])),
        ("pfmid", snap(origin["fc"] + 3.8), jumper["pfmid"] - 0.25, tail_y + height(fold_cascode[0])),
        ("nload", origin["b"] + 0.65, bottom_y, cascode_top),
        ("ndac", origin["b"] + 1.45, bottom_y, cascode_top),
        ("ncas", origin["b"] + 2.25, pull_n_bus["ncas"] - 0.3, jumper["ncas"] + 0.25),
        ("vbpl", origin["b"] + 4.25, 0.0, reach["vbpl"]),
        ("vbpd", origin["b"] + 6.25, 0.0, reach["vbpd"]),
        ("pdb", origin["pull"] + 2.3, pull_n_bus["pdb"] - 0.3, reach["pdb"]),
        ("pd", pd_x, 0.0, reach["pd"]),
        ("ibias", pd_x + 0.8, jumper["ibias"] - 0.25, switch_top),
        ("ncas", pd_x + 1.6, jumper["switch_ncas"] - 0.25, switch_top),
        ("vbpf", snap(pd_x + 3.6), 0.0, jumper["vbpf_port"] + 0.25),
        ("pfmid", snap(fold_x + 4.0), jumper["pfmid"] - 0.25, fold_top_gate),
        ("vbpf", snap(fold_x + 6.4), fold_top_gate - 1.0, jumper["vbpf"] + 0.25),
        ("vbpfc", vbpfc_port, 0.0, reach["vbpfc"]),
        ("vbpc", vbpc_gate, cascode_y, reach["vbpc"]),
        ("ibias", snap(vbpc_gate + 2.4), 0.0, jumper["ibias"] + 0.25),
        ("ngate", outside, resistor_y - 0.55, tie_3 - 0.6),
        ("ncas", outside, jumper["ncas"] - 0.25, resistor_y + devices["xrcas"]["l"] + 0.6),
    ]
    trunks = [(net, snap(x), TRUNK_WIDTH, snap(low), snap(high)) for net, x, low, high in trunks]
    vss_x, vdd_left, vdd_right = 1.0, 0.8, snap(right - 0.8)
    # the rails stop short of the top edge, where the macro would take a pin for one of its own
    rails = [("vss", vss_x, 0.0, tie_3 + 0.6), ("vdd", vdd_left, well_y, cell_top - 0.3),
             ("vdd", vdd_right, 0.0, cell_top - 0.3)]
    trunks += [(net, x, strap_width(CURRENT[net], RAIL_WIDTH), low, high) for net, x, low, high in rails]
    # Metal4 links between the pieces of a net whose rows do not line up
    links = [
        ("vbpf", jumper["vbpf_port"], snap(cascode_b_x - gap / 2), snap(pd_x + 3.6)),
        ("ncas", jumper["ncas"], origin["b"] + 2.25, outside),
        ("vbpc", jumper["vbpc"], margin + 0.4, vbpc_gate),
        ("vbpfc", jumper["vbpfc"], snap(origin["fc"] + 3.0), vbpfc_port),
        ("pfmid", jumper["pfmid"], snap(origin["fc"] + 3.8), snap(fold_x + 4.0)),
        ("vbpf", jumper["vbpf"], snap(cascode_b_x - gap / 2), snap(fold_x + 6.4)),
        ("ncas", jumper["switch_ncas"], pd_x + 1.6, outside),
        ("ibias", jumper["ibias"], pd_x + 0.8, snap(vbpc_gate + 2.4)),
    ]

    # wells and ties
    strips = [strip_1, strip_2]
    well(canvas, "vdd", 0.0, well_y, right, cell_top, strips=strips)
    for y in (tie_1, tie_2, tie_3):
        tie(canvas, "p", "vss", 0.5, y, right - 1.5, y + 0.6)

    # nmos rows
    place(canvas, bottom, bottom_x, bottom_y, trunks, (vss_x, outside), tie_1 + 0.3, tie_2 + 0.3)
    place(canvas, fold_cascode_gate, fold_cascode_gate_x, bottom_y, trunks, (outside,), tie_1 + 0.3, tie_2 + 0.3)
    ncas_x = origin["b"] + 2.25
    place(canvas, cascode_a, cascode_a_x, cascode_y, trunks, (snap(ncas_x), snap(cascode_b_x - gap / 2)),
          tie_2 + 0.3, tie_3 + 0.3)
    place(canvas, cascode_b, cascode_b_x, cascode_y, trunks, (), tie_2 + 0.3, tie_3 + 0.3)
    place(canvas, tail_cascode_gate, fold_cascode_gate_x, cascode_y, trunks, (outside,), tie_2 + 0.3, tie_3 + 0.3)

    # pmos rows
    place(canvas, tail, tail_x, tail_y, trunks, (vdd_left,), well_y + 0.8, strip_1 + 0.3)
    place(canvas, fold_cascode, fold_cascode_x, tail_y, trunks, (snap(origin["fc"] + 3.8),), well_y + 0.8, strip_1 + 0.3)
    place(canvas, load, load_x, tail_y, trunks, (), well_y + 0.8, strip_1 + 0.3)
    place(canvas, switch, switch_x, tail_y, trunks, (), well_y + 0.8, strip_1 + 0.3)
    place(canvas, fold, fold_x, tail_y, trunks, (snap(fold_x + 4.0),), well_y + 0.8, strip_1 + 0.3)
    place(canvas, tail_gate, gate_rows_x, dac_y, trunks, (vdd_right,), strip_1 + 0.3)
    place(canvas, fold_gate, gate_rows_x, fold_gate_y, trunks, (vdd_right,), None, strip_2 + 0.3)

    # dac reference in strips of four diodes
    for strip in range(dac_strips):
        y = dac_y + 0.83 + strip * dac_pitch
        gate_line, rail_bar, first, last = diode_strip(canvas, margin + 0.45, y, dac_fingers, dac["w"] / dac["ng"],
                                                       dac["l"], "vbpd", "vdd")
        canvas.wire("m2", "vbpd", True, gate_line, first - 0.2, last + 0.2, 0.5)
        canvas.wire("m2", "vdd", True, rail_bar, vdd_left - 0.5, last + 0.2, 0.5)

    # nmos pulls and the inverter's nmos
    x = pull_n_x + 0.3
    spans = {net: [] for net in pull_n_bus}
    spans["pd"] = []
    for name in ("xnpdi", "xnpdc", "xnpdg"):
        device = devices[name]
        drain = device["nets"][0]
        source_x = single(canvas, device, x, pull_n_active, "n", tie_2 + 0.3, pull_n_bus[drain], pull_n_gate)
        spans[drain].append(x)
        spans["pd"].append(x + 0.255)
        x = snap(source_x + 1.2)
    spans["ncas"].append(ncas_x)
    spans["ngate"].append(origin["a"] + 4.35)
    spans["pdb"].append(origin["pull"] + 2.3)
    spans["pd"].append(pd_x)
    buses(canvas, {**pull_n_bus, "pd": pull_n_gate}, spans)

    # pmos pulls, each drain on a pad over its line's trunk, and the inverter's pmos
    trunk_x = {net: x for net, x, _, _, high in trunks if high >= pull_pad}
    spans = {"pd": [pd_x], "pdb": [trunk_x["pdb"]]}
    for name in ("xppdt", "xppdc", "xppdl", "xppdd", "xppdf", "xppdfc", "xppdi"):
        device = devices[name]
        drain, gate = device["nets"][:2]
        x = trunk_x[drain]
        single(canvas, device, x, pull_p_active, "p", strip_2 + 0.3, pull_pad, pull_gate_bus[gate])
        canvas.box("m2", x - 0.25, pull_pad - 0.25, x + 0.25, pull_pad + 0.25, drain)
        spans[gate].append(x + 0.19 + device["l"] / 2)
    buses(canvas, pull_gate_bus, spans)

    # reference resistor, straight, ends strapped to their trunks on Metal2
    resistor = pcell("rppd", {"w": f"{devices['xrcas']['w']:.3f}u", "l": f"{devices['xrcas']['l']:.3f}u", "b": 0})
    canvas.cell.add(gdstk.Reference(resistor, (resistor_x, resistor_y)))
    for net, y in (("ngate", resistor_y - 0.28), ("ncas", resistor_y + devices["xrcas"]["l"] + 0.28)):
        canvas.box("m1", resistor_x + 0.02, y - 0.15, resistor_x + 0.48, y + 0.15, net)
        canvas.box("m2", outside - 0.25, y - 0.25, resistor_x + 0.48, y + 0.25, net)

    for net, x, width, low, high in trunks:
        canvas.wire("m3", net, False, x, low, high, width)
    for net, y, start, end in links:
        canvas.wire("m4", net, True, y, start - 0.25, end + 0.25, JUMPER_WIDTH)

    # rail trunks meet the ties through pads
    ring = [well_y + 0.8 + 3.0 * step for step in range(int((cell_top - well_y) // 3.0))]
    ring += [cell_top - 0.8] + [y + 0.3 for y in strips]
    pads(canvas, "vdd", vdd_left, ring)
    pads(canvas, "vdd", vdd_right, ring)
    pads(canvas, "vss", vss_x, [y + 0.3 for y in (tie_1, tie_2, tie_3)])

    finish(canvas)

    # labels: ports at the bottom edge, inner nets on their trunks
    where = {net: x for net, x, _, low, _ in trunks if low == 0.0}
    for net in ports:
        if net not in where:
            raise SystemExit(f"port {net} has no trunk at the bottom edge")
        canvas.label("m3", where[net], 0.3, net, True)
    for net in ("ngate", "ncas", "nref", "ntail", "nload", "nfold", "ndac", "pfmid", "pdb"):
        x, low = next((x, low) for name, x, _, low, _ in trunks if name == net)
        canvas.label("m3", x, low + 0.4, net, False)

    write(canvas.cell, OUTPUT)
    for net in sorted(ports, key=where.get):
        print(f"  {net}: x {where[net]:.2f}")


if __name__ == "__main__":
    main()
