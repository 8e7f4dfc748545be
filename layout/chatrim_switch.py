#!/usr/bin/env python3
from drawing import BAR, RAIL_WIDTH, ROOT, TRUNK_WIDTH, Canvas, finish, gdstk, pcell, read_netlist, snap, tie, write

NETLIST = ["spice/chatrim_switch.spice"]
OUTPUT = ROOT / "build/gds/chatrim_switch.gds"
TOP = "chatrim_switch"

# device, left edge, net of the even contact columns
NMOS = [("xmn0", 1.0, "vss"), ("xmn1", 2.8, "fb"), ("xmn2", 12.3, "inm"), ("xmn8", 14.1, "out"),
        ("xmn3", 16.3, "out"), ("xmn4", 18.2, "detin"), ("xmn7", 20.1, "detin"), ("xmn5", 22.0, "vss"),
        ("xmn6", 24.8, "vss")]
PMOS = [("xmp0", 1.0, "vdd"), ("xmp1", 9.0, "fb"), ("xmp2", 12.9, "inm"), ("xmp3", 16.9, "out"),
        ("xmp5", 22.0, "vdd"), ("xmp6", 24.8, "vdd")]

# trunk positions; ports run down to the bottom edge, inp 6 um right of inm as on the core
TRUNKS = {"vss": 0.8, "trim_en": 3.0, "fb": 5.0, "mission": 7.0, "inm": 9.5, "inp": 15.5, "out": 17.5,
          "pd": 19.5, "detin": 21.5, "det_b": 23.5, "det": 25.5, "vdd": 27.5}
SUPPLIES = {"vdd", "vss"}
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.7


def device_cell(device):
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    params = {"w": f"{device['w']:.3f}u", "l": f"{device['l']:.3f}u", "ng": str(device["ng"])}
    cell = pcell(kind, params)
    # texts and the substrate marker are left out, so that only drawn metal names nets
    cell.remove(*cell.labels)
    cell.remove(*[polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (40, 0)])
    return cell


class Device:
    """A kit transistor, its contact columns numbered from the left and its gate bar above the diffusion,
    or below it when flipped."""

    def __init__(self, name, device, x, even, flip):
        self.name, self.device, self.x, self.flip = name, device, x, flip
        self.cell = device_cell(device)
        drain, gate, source = device["nets"][:3]
        odd = source if even == drain else drain
        if even not in (drain, source):
            raise SystemExit(f"{name} has no terminal {even}")
        self.gate = gate
        activ = [polygon.bounding_box() for polygon in self.cell.polygons if (polygon.layer, polygon.datatype) == (1, 0)]
        self.top = max(box[1][1] for box in activ)
        metal = sorted(polygon.bounding_box() for polygon in self.cell.polygons if (polygon.layer, polygon.datatype) == (8, 0))
        centres = sorted({round((box[0][0] + box[1][0]) / 2, 3) for box in metal})
        self.columns = [(x + centre, even if index % 2 == 0 else odd) for index, centre in enumerate(centres)]
        poly = [polygon.bounding_box() for polygon in self.cell.polygons if (polygon.layer, polygon.datatype) == (5, 0)]
        self.fingers = sorted({(round(box[0][0], 3), round(box[1][0], 3)) for box in poly})

    def gate_x(self):
        first, last = self.fingers[0], self.fingers[-1]
        return snap(self.x + (first[0] + last[1]) / 2)

    def draw(self, canvas, y):
        """Places the device with its diffusion from y and returns the height of its gate line."""
        c, length = canvas, self.device["l"]
        c.cell.add(gdstk.Reference(self.cell, (self.x, y)))
        self.low, self.high = y, y + self.top
        widen = max(0.0, (0.30 - length) / 2)
        if self.flip:
            bar, reach = (y - BAR[1], y - BAR[0]), y
        else:
            bar, reach = (self.high + BAR[0], self.high + BAR[1]), self.high
        left = self.x + self.fingers[0][0] - widen
        right = self.x + self.fingers[-1][1] + widen
        c.box("poly", left, bar[0], right, bar[1])
        for start, end in self.fingers:
            c.box("poly", self.x + start, min(reach, bar[0]), self.x + end, max(reach, bar[1]))
            c.square("cont", self.x + (start + end) / 2, (bar[0] + bar[1]) / 2, 0.16)
        middle = (bar[0] + bar[1]) / 2
        centres = [self.x + (start + end) / 2 for start, end in self.fingers]
        c.box("m1", min(centres) - 0.18, middle - 0.13, max(centres) + 0.18, middle + 0.13, self.gate)
        return middle


def tracks(spans):
    """Left-edge assignment of each net's span to a track. Spans more than 0.45 um apart share one."""
    ends, assigned = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if low > end + 0.45:
                ends[index], assigned[net] = high, index
                break
        else:
            assigned[net] = len(ends)
            ends.append(high)
    return assigned, len(ends)


def spans_of(points, reach):
    spans = {}
    for net, x in points:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in reach:
            low, high = spans[net]
            spans[net] = (min(low, reach[net]), max(high, reach[net]))
    return {net: (snap(low - 0.25), snap(high + 0.25)) for net, (low, high) in spans.items()}


def main():
    ports, devices = read_netlist(NETLIST, TOP)
    canvas = Canvas(TOP)
    nmos = [Device(name, devices[name], x, even, False) for name, x, even in NMOS]
    pmos = [Device(name, devices[name], x, even, True) for name, x, even in PMOS]
    if sorted(device.name for device in nmos + pmos) != sorted(devices):
        raise SystemExit("the placement does not hold every device of the netlist")

    # tracks below the NMOS row, between the rows for the gates, above the PMOS row
    below = [(net, x) for device in nmos for x, net in device.columns if net not in SUPPLIES]
    between = [(device.gate, device.gate_x()) for device in nmos + pmos]
    above = [(net, x) for device in pmos for x, net in device.columns if net not in SUPPLIES]
    channels = []
    for points in (below, between, above):
        spans = spans_of(points, TRUNKS)
        assigned, count = tracks(spans)
        channels.append((spans, assigned, count))

    # heights from the bottom up
    tie_low = 0.5
    channel_a = tie_low + 0.6 + 0.6
    nmos_y = snap(channel_a + channels[0][2] * TRACK_PITCH + 0.5)
    nmos_top = nmos_y + max(device.top for device in nmos)
    channel_b = snap(nmos_top + BAR[1] + 0.5)
    pmos_y = snap(channel_b + channels[1][2] * TRACK_PITCH + 0.5 + BAR[1])
    pmos_top = pmos_y + max(device.top for device in pmos)
    channel_c = snap(pmos_top + 0.5)
    ntap_low = snap(channel_c + channels[2][2] * TRACK_PITCH + 0.5)
    cell_top = ntap_low + 0.6 + 0.5
    right = snap(max(TRUNKS.values()) + 1.0)
    bases = [channel_a, channel_b, channel_c]

    def track_y(channel, net):
        return snap(bases[channel] + channels[channel][1][net] * TRACK_PITCH + TRACK_WIDTH / 2)

    # ties and well
    tie(canvas, "p", "vss", 0.3, tie_low, right - 0.3, tie_low + 0.6)
    canvas.box("nwell", 0.0, pmos_y - 0.6, right, cell_top)
    tie(canvas, "n", "vdd", 0.3, ntap_low, right - 0.3, ntap_low + 0.6)
    rails = {"vss": tie_low + 0.3, "vdd": ntap_low + 0.3}

    # devices, columns to their tracks or rails
    for device in nmos + pmos:
        gate_y = device.draw(canvas, pmos_y if device.flip else nmos_y)
        channel = 2 if device.flip else 0
        for x, net in device.columns:
            end = rails[net] if net in SUPPLIES else track_y(channel, net)
            start = device.high - 0.1 if device.flip else device.low + 0.1
            canvas.box("m1", x - 0.13, min(start, end - 0.2), x + 0.13, max(start, end + 0.2), net)
        x = device.gate_x()
        end = track_y(1, device.gate)
        canvas.box("m1", x - 0.13, min(gate_y, end - 0.2), x + 0.13, max(gate_y, end + 0.2), device.gate)

    for channel, (spans, _, _) in enumerate(channels):
        for net, (low, high) in spans.items():
            canvas.wire("m2", net, True, track_y(channel, net), low, high, TRACK_WIDTH)

    # trunks on Metal3, with pads where a supply trunk meets its rail
    for net, x in TRUNKS.items():
        heights = [track_y(channel, net) for channel in range(3) if net in channels[channel][1]]
        if net in SUPPLIES:
            heights.append(rails[net])
            canvas.box("m2", x - 0.5, rails[net] - 0.25, x + 0.5, rails[net] + 0.25, net)
        width = RAIL_WIDTH if net in SUPPLIES else TRUNK_WIDTH
        low = 0.0 if net in ports else min(heights) - 0.25
        canvas.wire("m3", net, False, x, low, max(heights) + 0.25, width)

    finish(canvas)
    for net in ports:
        canvas.label("m3", TRUNKS[net], 0.3, net, True)

    write(canvas.cell, OUTPUT)


if __name__ == "__main__":
    main()
