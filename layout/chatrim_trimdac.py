#!/usr/bin/env python3
from collections import defaultdict

from drawing import ROOT, Canvas, finish, read_netlist, snap, strap_width, tie, write

NETLIST = ["spice/chatrim_trimdac.spice"]
OUTPUT = ROOT / "build/gds/chatrim_trimdac.gds"
TOP = "chatrim_trimdac"

# weight of every atom, row 0 at the bottom: 4 to 0 the binary weights, h the half lsb, x a spare dummy
# 4 on a checkerboard, 3 to 1 in pairs mirrored through the centre, 0 on the centre diagonal
PATTERN = [
    "44342434",
    "41434343",
    "24341434",
    "4240h243",
    "342x0424",
    "43414342",
    "34343414",
    "43424344",
]

# array pitches
ATOM_PITCH = 4.38       # column to column across a gate of 4 um
ISLAND_PITCH = 9.36     # two atoms on a shared source, then a diffusion break
ROW_PITCH = 5.9
TRACKS = 6              # vdd and up to five weights under each row
TRACK_PITCH = 0.8

# channel tracks under the switches, bottom to top
CHANNEL = ["vdd", "trim_en", "code0", "code1", "code2", "code3", "code4", "code5", "bit0_b", "bit1_b",
           "bit2_b", "bit3_b", "bit4_b", "mission", "sign_b", "bus", "vss"]
INVERTERS = [("xnim", "xpim"), ("xnis", "xpis"), ("xni4", "xpi4"), ("xni3", "xpi3"), ("xni2", "xpi2"),
             ("xni1", "xpi1"), ("xni0", "xpi0")]
STEERING = [("4", "xnd4", "xns4"), ("3", "xnd3", "xns3"), ("2", "xnd2", "xns2"), ("1", "xnd1", "xns1"),
            ("0", "xnd0", "xns0"), ("h", "xndh", "xnsh")]

# current of the whole dac in uA, for the vdd trunk
CURRENT = 45


def island(canvas, x, y, width, length, columns, gates, kind, reach, gate_reach=None):
    """Fingers along x from the column at x, diffusion from y to y + width. Gate contacts sit on the side
    that reach gives for "gate", and the Metal1 of every column and gate runs to the height that reach
    (gate_reach for gates) gives for its net, or stays on its contact for None."""
    gate_reach = gate_reach or reach
    gap = max(0.19, snap(0.445 - length / 2))
    pitch = snap(2 * gap + length)
    xs = [snap(x + index * pitch) for index in range(len(columns))]
    top = y + width
    canvas.box("activ", xs[0] - 0.15, y, xs[-1] + 0.15, top)
    if kind == "p":
        canvas.box("psd", xs[0] - 0.45, y - 0.3, xs[-1] + 0.45, top + 0.3)
    for column, net in zip(xs, columns):
        canvas.contacts(column - 0.15, y, column + 0.15, top)
        end = reach(net)
        canvas.box("m1", column - 0.13, min(y, end), column + 0.13, max(top, end), net)

    # gates with their contacts towards the gate side
    side = reach("gate")
    pad = max(length, 0.36)
    centres = []
    for column, net in zip(xs, gates):
        left, centre = column + gap, column + gap + length / 2
        if side > 0:
            canvas.box("poly", left, y - 0.18, left + length, top + 0.76)
            canvas.box("poly", centre - pad / 2, top + 0.40, centre + pad / 2, top + 0.76)
            contact = top + 0.58
        else:
            canvas.box("poly", left, y - 0.76, left + length, top + 0.18)
            canvas.box("poly", centre - pad / 2, y - 0.76, centre + pad / 2, y - 0.40)
            contact = y - 0.58
        canvas.square("cont", centre, contact, 0.16)
        end = gate_reach(net)
        end = contact if end is None else end
        canvas.box("m1", centre - 0.13, min(contact - 0.13, end), centre + 0.13, max(contact + 0.13, end), net)
        centres.append(snap(centre))
    return xs, centres


def main():
    ports, devices = read_netlist(NETLIST, TOP)
    canvas = Canvas(TOP)
    atoms = defaultdict(list)
    for name, device in devices.items():
        if device["nets"][1] == "vbpd":
            atoms[device["nets"][0].removeprefix("unit")].append(name)
    wanted = {weight: "".join(PATTERN).count(weight) for weight in "43210h"}
    if {weight: len(names) for weight, names in atoms.items()} != wanted:
        raise SystemExit(f"the pattern holds {wanted} atoms, the netlist {dict((w, len(n)) for w, n in atoms.items())}")

    # lower region heights
    well_top = 3.9
    ntap_y = 0.5
    pmos_y = 1.9
    channel_y = {net: snap(4.3 + TRACK_PITCH * index) for index, net in enumerate(CHANNEL)}
    nmos_y = snap(channel_y["vss"] + 0.25 + 1.05)
    stub_y = snap(nmos_y + max(devices[name]["w"] for name in ("xnsa", "xnsb", "xns4")) + 0.6)
    array_bottom = snap(stub_y + 1.3)

    # array rows: a dummy row, the eight rows of the pattern, a dummy row
    row_y = [snap(array_bottom + 5.0 + row * ROW_PITCH) for row in range(10)]
    array_top = snap(row_y[-1] + 3.2)
    first_column = 2.6
    last_column = snap(first_column + 4 * ISLAND_PITCH + 2 * ATOM_PITCH)
    right = snap(last_column + first_column)

    # trunks on Metal3: pins from the bottom edge, weights down from the array to the switches
    inverter_x = [snap(3.0 + 2.0 * index) for index in range(len(INVERTERS))]
    steering_x = [snap(18.5 + 3.0 * index) for index in range(len(STEERING))]
    sign_x = 38.5
    unit_x = {weight: snap(x + 0.88) for (weight, _, _), x in zip(STEERING, steering_x)}
    vdd_width = strap_width(CURRENT, 1.0)
    # the sign pair's outputs keep the order of the netlist, left switch first
    sign_outputs = [devices["xnsb"]["nets"][2], devices["xnsa"]["nets"][2]]
    pins = {"vdd": 1.2, "vss": 4.0, "trim_en": 6.5, "code5": 9.0, "code4": 11.5, "code3": 14.0, "code2": 16.5,
            "code1": 19.0, "code0": 21.5, "vbpd": 36.0, sign_outputs[0]: snap(sign_x - 0.2),
            sign_outputs[1]: snap(sign_x + 1.96)}
    if sorted(pins) != sorted(ports):
        raise SystemExit(f"pins {sorted(pins)} differ from the ports {sorted(ports)}")
    trunks = []
    for net, x in pins.items():
        if net in ("vdd", "vbpd"):
            high = array_top - 0.6
        elif net in ("cxa", "cxb"):
            high = stub_y + 0.25
        else:
            high = channel_y[net] + 0.25
        trunks.append((net, x, vdd_width if net == "vdd" else 0.5, 0.0, high))
    for weight, x in unit_x.items():
        trunks.append((f"unit{weight}", x, 0.5, stub_y - 0.25, array_top - 0.6))
    for net, x, width, low, high in trunks:
        canvas.wire("m3", net, False, x, low, high, width)
    taps = defaultdict(list)
    for net, x, _, low, _ in trunks:
        if low == 0.0 and net in channel_y:
            taps[net].append(x)

    # reach of each column: channel track, stub above the switches, or the gate side
    def lower(net):
        if net == "gate":
            return -1
        if net in channel_y:
            return channel_y[net] - 0.25
        return stub_y + 0.25

    def upper(net):
        return 1 if net == "gate" else channel_y[net] + 0.25

    # inverters, nmos above the channel and pmos below it, on the same columns
    for (nmos, pmos), x in zip(INVERTERS, inverter_x):
        output, gate = devices[nmos]["nets"][:2]
        for name, y, kind, reach in ((nmos, nmos_y, "n", lower), (pmos, pmos_y, "p", upper)):
            rail = devices[name]["nets"][2]
            columns, centres = island(canvas, x, y, snap(devices[name]["w"]), devices[name]["l"],
                                      [rail, output], [gate], kind, reach)
            for net, at in zip([rail, output, gate], columns + centres):
                taps[net].append(at)

    # steering pairs on their shared weight node
    for (weight, dump, steer), x in zip(STEERING, steering_x):
        columns, centres = island(canvas, x, nmos_y, snap(devices[steer]["w"]), devices[steer]["l"],
                                  ["vss", f"unit{weight}", "bus"],
                                  [devices[dump]["nets"][1], devices[steer]["nets"][1]], "n", lower)
        for net, at in zip(["vss", "bus", devices[dump]["nets"][1], devices[steer]["nets"][1]],
                           [columns[0], columns[2]] + centres):
            taps[net].append(at)
        canvas.box("m2", columns[1] - 0.25, stub_y - 0.25, columns[1] + 0.25, stub_y + 0.25, f"unit{weight}")

    # sign pair, its outputs taken down on their own trunks
    columns, centres = island(canvas, sign_x, nmos_y, snap(devices["xnsa"]["w"]), devices["xnsa"]["l"],
                              [sign_outputs[0], "bus", sign_outputs[1]], [devices["xnsb"]["nets"][1], devices["xnsa"]["nets"][1]],
                              "n", lower)
    taps["bus"].append(columns[1])
    taps[devices["xnsb"]["nets"][1]].append(centres[0])
    taps[devices["xnsa"]["nets"][1]].append(centres[1])
    for net, column in ((sign_outputs[0], columns[0]), (sign_outputs[1], columns[2])):
        canvas.box("m2", min(column, pins[net]) - 0.25, stub_y - 0.25, max(column, pins[net]) + 0.25,
                   stub_y + 0.25, net)

    # substrate ties beside the switches, each dropping to the vss track
    for x in (1.9, 16.9, 36.7, 42.0):
        tie(canvas, "p", "vss", x, nmos_y, x + 0.6, nmos_y + 1.0)
        canvas.box("m1", x + 0.17, channel_y["vss"] - 0.25, x + 0.43, nmos_y + 0.1, "vss")
        taps["vss"].append(x + 0.3)

    # one implant over the inverters' pmos, which sit closer than the pSD space
    canvas.box("psd", inverter_x[0] - 0.45, pmos_y - 0.3, inverter_x[-1] + 1.34, pmos_y + 0.9)

    # n-well of the inverters' pmos, tied along its bottom to the vdd trunk
    canvas.box("nwell", 0.0, 0.0, 17.3, well_top)
    tie(canvas, "n", "vdd", 0.5, ntap_y, 16.8, ntap_y + 0.6)
    canvas.box("m2", pins["vdd"] - 0.45, ntap_y + 0.05, pins["vdd"] + 0.45, ntap_y + 0.55, "vdd")

    # channel tracks, each as long as its taps
    for net, xs in taps.items():
        canvas.wire("m2", net, True, channel_y[net], min(xs) - 0.35, max(xs) + 0.35, 0.5)

    # array well with its tie ring
    canvas.box("nwell", 0.0, array_bottom, right, array_top)
    ring = (0.5, array_bottom + 0.5, right - 0.5, array_top - 0.5)
    tie(canvas, "n", "vdd", ring[0], ring[1], ring[2], ring[1] + 0.6)
    tie(canvas, "n", "vdd", ring[0], ring[3] - 0.6, ring[2], ring[3])
    for x in (ring[0], ring[2] - 0.6):
        tie(canvas, "n", "vdd", x, ring[1] + 0.6, x + 0.6, ring[3] - 0.6, (x + 0.1, ring[1] + 0.1, x + 0.5, ring[3] - 0.1))

    # atoms, two to an island on a shared vdd source, a ring of dummies around the pattern
    lowest = 0.5 - TRACK_PITCH * (TRACKS - 1) - 0.25
    for row, y in enumerate(row_y):
        sites = "x" + (PATTERN[row - 1] if 0 < row < 9 else "x" * 8) + "x"
        drains = [f"unit{weight}" if weight != "x" else "vdd" for weight in sites]
        gates = ["vbpd" if weight != "x" else "vdd" for weight in sites]
        canvas.box("psd", first_column - 0.45, y - 0.3, last_column + 0.45, y + 1.3)
        drain_x, gate_x = [], []
        for index in range(5):
            x = snap(first_column + index * ISLAND_PITCH)
            nets = [drains[2 * index], "vdd", drains[2 * index + 1]]
            columns, centres = island(canvas, x, y, 1.0, 4.0, nets, gates[2 * index:2 * index + 2], "p",
                                      lambda net: 1 if net == "gate" else y + lowest, lambda net: None)
            drain_x += [columns[0], columns[2]]
            gate_x += centres

            # well tie under the shared source, because the ring alone leaves the middle atoms over 20 um away
            canvas.box("activ", columns[1] - 0.15, y - 0.95, columns[1] + 0.15, y - 0.35)
            canvas.contacts(columns[1] - 0.15, y - 0.95, columns[1] + 0.15, y - 0.35)

        # gate lines: vbpd in runs under a Metal2 bridge, each dummy gate tied across to its own drain
        line = (y + 1.45, y + 1.71)
        runs = []
        for site, net in enumerate(gates):
            if runs and runs[-1][0] == net:
                runs[-1][2] = site
            else:
                runs.append([net, site, site])
        for net, first, last in runs:
            canvas.box("m1", gate_x[first] - 0.13, line[0], gate_x[last] + 0.13, line[1], net)
        for site, net in enumerate(gates):
            if net == "vdd":
                low, high = sorted((drain_x[site], gate_x[site]))
                canvas.box("m1", low - 0.13, line[0], high + 0.13, line[1], "vdd")
                canvas.box("m1", drain_x[site] - 0.13, y + 1.0, drain_x[site] + 0.13, line[1], "vdd")
        real = [x for x, net in zip(gate_x, gates) if net == "vbpd"]
        if real:
            canvas.box("m2", real[0] - 0.13, y + 1.33, real[-1] + 0.13, y + 1.83, "vbpd")

        # tracks under the row, vdd over the diffusion and reaching the ring
        nets = ["vdd"] + sorted({net for net in drains if net != "vdd"})
        for index, net in enumerate(nets):
            centre = y + 0.5 - TRACK_PITCH * index
            if net == "vdd":
                canvas.wire("m2", net, True, centre, ring[0] + 0.05, ring[2] - 0.05, 0.5)
            else:
                canvas.wire("m2", net, True, centre, first_column - 0.4, last_column + 0.4, 0.5)

    finish(canvas)
    for net, x in pins.items():
        canvas.label("m3", x, 0.3, net, True)
    write(canvas.cell, OUTPUT)


if __name__ == "__main__":
    main()
