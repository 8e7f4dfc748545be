#!/usr/bin/env python3
"""Figures of the chatrim benches, read from the files that each deck writes with wrdata."""

import argparse
import math
import os
import re
import sys

import numpy as np

import netlist


class MeasureError(Exception):
    pass


def split_complex(names):
    """wrdata repeats the name of a complex vector; call the pair NAME.re and NAME.im."""
    header, index = [], 0
    while index < len(names):
        if index + 1 < len(names) and names[index + 1] == names[index]:
            header += [names[index] + ".re", names[index] + ".im"]
            index += 2
        else:
            header.append(names[index])
            index += 1
    return header


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = split_complex(lines[0])
    try:
        data = np.array([[float(cell) for cell in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    table = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        table[name] = data[:, header.index(name)]
    return table


def complex_column(table, name):
    return table[name + ".re"] + 1j * table[name + ".im"]


def db(values):
    return 20.0 * np.log10(np.abs(values))


def crossing(freq, values, level):
    """First downward crossing of level, interpolated in log frequency."""
    above = values >= level
    if not above[0]:
        raise MeasureError("starts below the crossing level")
    for index in range(1, len(values)):
        if not above[index]:
            f0, f1 = math.log10(freq[index - 1]), math.log10(freq[index])
            v0, v1 = values[index - 1], values[index]
            return 10.0 ** (f0 + (level - v0) * (f1 - f0) / (v1 - v0))
    raise MeasureError("never crosses the level")


def unwrapped_phase_deg(values):
    return np.degrees(np.unwrap(np.angle(values)))


def openloop(freq, gain):
    """DC gain in dB at the lowest frequency and unity-gain frequency in Hz."""
    magnitude = db(gain)
    if np.real(gain[0]) <= 0:
        raise MeasureError("open-loop gain is not positive at DC")
    return magnitude[0], crossing(freq, magnitude, 0.0)


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from the two injections of Tian's method.

    voltage_run is (v_forward, v_back) with the AC voltage source on, current_run
    is (i_forward, i_back) with the AC current source on. Forward is the side
    that drives the break, back the side that the loop returns into.
    """
    v_forward, v_back = voltage_run
    i_forward, i_back = current_run
    loop_voltage = -v_forward / v_back
    loop_current = -i_forward / i_back
    return (loop_voltage * loop_current - 1.0) / (loop_voltage + loop_current + 2.0)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees of a negative-feedback loop gain T (T > 0 at DC)."""
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at DC")
    magnitude = db(loop_gain)
    unity = crossing(freq, magnitude, 0.0)
    phase = unwrapped_phase_deg(loop_gain)
    phase_at_unity = np.interp(math.log10(unity), np.log10(freq), phase)
    return 180.0 + phase_at_unity, unity


def gain_margin(freq, loop_gain):
    """Gain margin in dB of a negative-feedback loop gain T and the frequency where it is smallest.

    Every crossing of the phase through an odd multiple of -180 deg counts, since a lightly damped
    pair can lift T again past the first one."""
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at DC")
    phase = unwrapped_phase_deg(loop_gain)
    magnitude = db(loop_gain)
    logf = np.log10(freq)
    margins = []
    for turn in range(int(-phase.min() // 360) + 1):
        level = -180.0 - 360.0 * turn
        side = phase > level
        for index in np.nonzero(side[1:] != side[:-1])[0]:
            fraction = (level - phase[index]) / (phase[index + 1] - phase[index])
            at = logf[index] + fraction * (logf[index + 1] - logf[index])
            gain = magnitude[index] + fraction * (magnitude[index + 1] - magnitude[index])
            margins.append((-gain, 10.0 ** at))
    if not margins:
        raise MeasureError("the loop's phase never reaches -180 deg in the sweep")
    return min(margins)


def settling_time(time, value, start, stop, band):
    """Time from start until value stays within band of its level at stop."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise MeasureError("too few points in the settling window")
    t, v = time[window], value[window]
    final = v[-1]
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0:
        raise MeasureError("never left the band, no step seen")
    last = outside[-1]
    settled = t[min(last + 1, len(t) - 1)]
    if settled > start + 0.8 * (stop - start):
        raise MeasureError("not settled in the first 80 % of the window")
    return settled - start


def edge_slope(time, value, start, stop, low=0.2, high=0.8):
    """Slope in V/s of the edge after start, between low and high of the way from the level at
    start to the level at stop; negative on a falling edge."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise MeasureError("too few points in the edge's window")
    t, v = time[window], value[window]
    first, last = v[0], v[-1]
    if abs(last - first) <= 0:
        raise MeasureError("no edge in the window")
    progress = (v - first) / (last - first)
    times = []
    for fraction in (low, high):
        past = np.nonzero(progress >= fraction)[0]
        if len(past) == 0 or past[0] == 0:
            raise MeasureError(f"the edge never passes {fraction:g} of its swing")
        index = past[0]
        share = (fraction - progress[index - 1]) / (progress[index] - progress[index - 1])
        times.append(t[index - 1] + share * (t[index] - t[index - 1]))
    return (high - low) * (last - first) / (times[1] - times[0])


def sample_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when} s is outside the run")
    return float(np.interp(when, time, value))


def worst(values, pick):
    if not values:
        raise MeasureError("no values")
    return pick(values)


def emit(name, value, digits=4):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


# benches

FOLD_MARGINS = ["fold_margin", "fold_top_margin"]


def bench_openloop(folder, runs):
    gains, ugfs = [], []
    for run in runs:
        table = read_table(os.path.join(folder, f"openloop_{run}"),
                           ["frequency", "gain.re", "gain.im"])
        gain_db, ugf = openloop(table["frequency"], complex_column(table, "gain"))
        print(f"gain_db_{run} = {gain_db:.4g}")
        print(f"ugf_mhz_{run} = {ugf / 1e6:.4g}")
        gains.append(gain_db)
        ugfs.append(ugf)
    emit("dc_gain_db", worst(gains, min))
    emit("ugf_mhz", worst(ugfs, min) / 1e6)
    names = [f"{margin}_{run}" for margin in FOLD_MARGINS for run in runs]
    found = read_figures(os.path.join(folder, "run.log"), names)
    for margin in FOLD_MARGINS:
        emit(margin, worst([found[f"{margin}_{run}"] for run in runs], min))


def bench_loop(folder, runs):
    margins, gains = [], []
    for run in runs:
        names = ["frequency", "vf.re", "vf.im", "vb.re", "vb.im"]
        voltage = read_table(os.path.join(folder, f"loop_v_{run}"), names)
        current = read_table(os.path.join(folder, f"loop_i_{run}"),
                             ["frequency", "if.re", "if.im", "ib.re", "ib.im"])
        if not np.allclose(voltage["frequency"], current["frequency"]):
            raise MeasureError("the two injections have different frequencies")
        loop_gain = tian_loop_gain(
            (complex_column(voltage, "vf"), complex_column(voltage, "vb")),
            (complex_column(current, "if"), complex_column(current, "ib")))
        margin, unity = phase_margin(voltage["frequency"], loop_gain)
        gain, inversion = gain_margin(voltage["frequency"], loop_gain)
        print(f"phase_margin_deg_{run} = {margin:.4g}")
        print(f"crossover_mhz_{run} = {unity / 1e6:.4g}")
        print(f"gain_margin_db_{run} = {gain:.4g}")
        print(f"phase_crossover_mhz_{run} = {inversion / 1e6:.4g}")
        margins.append(margin)
        gains.append(gain)
    emit("phase_margin_deg", worst(margins, min))
    emit("gain_margin_db", worst(gains, min))


def overshoot(time, value, start, stop):
    """Largest excursion past the level at stop, in the direction of the step that starts at start."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise MeasureError("too few points in the overshoot window")
    v = value[window]
    final = v[-1]
    direction = np.sign(final - v[0])
    if direction == 0:
        raise MeasureError("no step seen")
    return float(np.max(direction * (v - final)))


def bench_step(folder, edges, stop, band, name="step"):
    table = read_table(os.path.join(folder, name), ["time", "v(out)"])
    table["out"] = table["v(out)"]
    times, peaks = [], []
    for index, edge in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else stop
        settle = settling_time(table["time"], table["out"], edge, end, band)
        peak = overshoot(table["time"], table["out"], edge, end)
        print(f"settle_ns_{index} = {settle * 1e9:.4g}")
        print(f"overshoot_mv_{index} = {peak * 1e3:.4g}")
        times.append(settle)
        peaks.append(peak)
    emit("settle_ns", worst(times, max) * 1e9)
    emit("overshoot_mv", worst(peaks, max) * 1e3)


def bench_function(folder, points, when, vdd):
    table = read_table(os.path.join(folder, "function"), TRIM_COLUMNS + ["v(inp)", "inm", "v(out)"])
    table["out"] = table["v(out)"]
    print(f"code = {trim_code(table, when, vdd):g}")
    print(f"offset_mv = {pin_offset(table, when) * 1e3:.4g}")
    errors = []
    for sample, level in points:
        out = sample_at(table["time"], table["out"], sample)
        error = out - 4.0 * level
        print(f"out_{level * 1000:g}mv = {out:.5g}")
        errors.append(error)
    emit("error_mv", worst([abs(error) for error in errors], max) * 1e3)


def read_figures(path, names):
    """Values printed as 'name = number' in a run log; each name exactly once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            name = name.strip()
            if not equals or name not in names:
                continue
            if name in found:
                raise MeasureError(f"{path}: {name} printed twice")
            try:
                found[name] = float(value.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}: {name} is not a number") from None
            if not math.isfinite(found[name]):
                raise MeasureError(f"{path}: {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def pretrim(zero_positive, zero_negative, full_positive, full_negative):
    """Pre-trim offset (mean of the two zero codes) and the shift at each full-scale code."""
    offset = (zero_positive + zero_negative) / 2.0
    range_pos = full_positive - offset
    range_neg = full_negative - offset
    if range_pos <= 0 or range_neg >= 0:
        raise MeasureError("a full-scale code moves the offset the wrong way")
    return offset, range_pos, range_neg, offset / min(range_pos, -range_neg)


def bench_pretrim(folder):
    names = ["offset_zero_positive", "offset_zero_negative", "offset_full_positive", "offset_full_negative"]
    found = read_figures(os.path.join(folder, "run.log"), names)
    offset, range_pos, range_neg, per_range = pretrim(*(found[name] for name in names))
    emit("offset_mv", offset)
    emit("range_pos_mv", range_pos)
    emit("range_neg_mv", range_neg)
    emit("offset_per_range", per_range)


def log_interp(freq, values, at):
    if at < freq[0] or at > freq[-1]:
        raise MeasureError(f"{at} Hz is outside the sweep")
    return float(10.0 ** np.interp(math.log10(at), np.log10(freq), np.log10(values)))


def bench_noise(folder, at):
    table = read_table(os.path.join(folder, "noise"), ["frequency", "inoise_spectrum"])
    if np.any(table["inoise_spectrum"] <= 0):
        raise MeasureError("noise density is not positive")
    density = log_interp(table["frequency"], table["inoise_spectrum"], at)
    emit("input_noise_nv", density * 1e9)
    return density


# noise by device group

CORE_GROUPS = [
    ("pair", "pmos", {"inp", "inm"}, None),
    ("mirror", "nmos", {"cxa"}, "vss"),
    ("fold", "pmos", {"vbpf"}, None),
    ("cascode", "pmos", {"vbpfc"}, None),
    ("cascode", "nmos", {"a"}, None),
    ("tail", "pmos", {"vbp", "vbpc"}, None),
    ("stage2", "nmos", {"n1"}, "out"),
    ("stage2", "pmos", {"vbpl"}, "out"),
]
BLOCK_GROUPS = {"chatrim_divider": "divider", "chatrim_switch": "switch", "chatrim_bias": "bias",
                "chatrim_trimdac": "dac"}
NOISE_GROUPS = ["pair", "mirror", "fold", "cascode", "tail", "stage2", "core_other",
                "divider", "switch", "bias", "dac", "other"]
OPTIONAL_GROUPS = {"core_other", "other"}
NOISY_CELLS = {"rppd", "rsil", "rhigh", "resistor"}
# agreement of the groups with the spectrum
NOISE_TOLERANCE = 0.01


def read_printed(path):
    """Lines 'name = value' that ngspice's print writes for vectors of one point.

    Names may hold spaces, and the parts of a device may repeat a name.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    printed = []
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            try:
                number = float(value)
            except ValueError:
                number = None
            if not equals or not name.strip() or number is None or not math.isfinite(number):
                raise MeasureError(f"{path}: unreadable line: {line.strip()}")
            printed.append((name.strip(), number))
    return printed


def noise_group(device):
    block = device["block"]
    if block in BLOCK_GROUPS:
        return BLOCK_GROUPS[block]
    if block != "chatrim_core":
        return "other"
    if device["kind"] is None:
        return "core_other"
    pins = netlist.terminals(device)
    for group, kind, gates, touches in CORE_GROUPS:
        if device["kind"] == kind and pins["gate"] in gates and \
                (touches is None or touches in (pins["drain"], pins["source"])):
            return group
    return "core_other"


def device_totals(printed, devices):
    """Output noise density of each device, from its total alone: its parts also add up to it."""
    paths = {".".join(device["path"]): device for device in devices}
    resistors = sorted((key for key, device in paths.items() if device["cell"] == "resistor"), key=len, reverse=True)
    names = {}
    for name, value in printed:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        _, dot, rest = name[len("onoise_"):].partition(".")
        path, dot, inner = rest.rpartition(".")
        plain = [key for key in resistors if rest == key or rest.startswith(key + "_")]
        if plain:
            path, dot, inner = plain[0], ".", rest[len(plain[0]):]
        if not dot or path not in paths:
            raise MeasureError(f"noise of {name} maps to no device of the netlist")
        names.setdefault(path, []).append((inner, value))
    totals = []
    for path, device in paths.items():
        entries = names.get(path)
        if not entries:
            if device["kind"] is not None or device["cell"] in NOISY_CELLS:
                raise MeasureError(f"{path} has no noise in the run")
            continue
        total = min((inner for inner, _ in entries), key=len)
        values = [value for inner, value in entries if inner == total]
        if len(values) != 1:
            raise MeasureError(f"{path}: noise total {total} printed {len(values)} times")
        strays = [inner for inner, _ in entries if inner != total and not inner.startswith(total + "_")]
        if strays:
            raise MeasureError(f"{path}: noise {strays[0]} is neither its total {total} nor a part of it")
        totals.append((device, values[0]))
    return totals


def noise_breakdown(printed, devices, at):
    """Input-referred density of each group, and the gain that refers them."""
    single = {}
    for name, value in printed:
        single.setdefault(name, []).append(value)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if len(single.get(name, [])) != 1:
            raise MeasureError(f"no single value of {name} in the device run")
    if abs(single["frequency"][0] / at - 1.0) > 1e-6:
        raise MeasureError(f"the device run is at {single['frequency'][0]:g} Hz, not {at:g} Hz")
    output, referred = single["onoise_spectrum"][0], single["inoise_spectrum"][0]
    if output <= 0 or referred <= 0:
        raise MeasureError("noise density is not positive")
    gain = output / referred
    power = dict.fromkeys(NOISE_GROUPS, 0.0)
    members = dict.fromkeys(NOISE_GROUPS, 0)
    for device, total in device_totals(printed, devices):
        group = noise_group(device)
        power[group] += total**2
        members[group] += 1
    empty = [group for group in NOISE_GROUPS if not members[group] and group not in OPTIONAL_GROUPS]
    if empty:
        raise MeasureError(f"no devices found for {', '.join(empty)}")
    if abs(math.sqrt(sum(power.values())) / output - 1.0) > NOISE_TOLERANCE:
        raise MeasureError("the devices' noise does not add up to the output noise")
    return {group: math.sqrt(value) / gain for group, value in power.items()}, gain


def bench_noise_groups(folder, at, density):
    circuits, top = netlist.read_deck(os.path.join(folder, "run.sp"))
    printed = read_printed(os.path.join(folder, "noise_devices"))
    groups, gain = noise_breakdown(printed, netlist.leaves(circuits, top), at)
    total = math.sqrt(sum(value**2 for value in groups.values()))
    emit("noise_groups_nv", total * 1e9)
    emit("noise_gain", gain)
    for group in NOISE_GROUPS:
        emit(f"noise_{group}_nv", groups[group] * 1e9)
    if abs(total / density - 1.0) > NOISE_TOLERANCE:
        raise MeasureError(f"the groups add up to {total * 1e9:.4g} nV/rtHz, "
                           f"the spectrum gives {density * 1e9:.4g}")


# bias lines

# the lines of the project row: tail, load, fold and DAC
ROW_LINES = ["vbp", "vbpl", "vbpf", "vbpd"]
PROBED = re.compile(r"(ids|sdint)\s+(\S+)\s*=\s*(\S*)\s*")


def bias_copies(devices):
    """NMOS copies of the bias block's reference, found by their nets.

    A copy is every bottom finger on ngate between vss and one node, with the fingers on ncas that
    take that node to a line, or with the node itself as its line where it has no cascode. Each
    copy lists the fingers that feed its line and the sign that turns their ids into current
    drawn from the line, since extraction may split a device and swap its drain and source.
    """
    nmos = [(device, netlist.terminals(device)) for device in devices
            if device["block"] == "chatrim_bias" and device["kind"] == "nmos"]
    nodes = {}
    for device, pins in nmos:
        ends = {pins["drain"], pins["source"]}
        if pins["gate"] == "ngate" and "vss" in ends and len(ends) == 2:
            nodes.setdefault((ends - {"vss"}).pop(), []).append(device)
    copies = []
    for node, bottoms in nodes.items():
        cascodes, lines = [], set()
        for device, pins in nmos:
            if pins["gate"] == "ncas" and node in (pins["drain"], pins["source"]):
                cascodes.append(device)
                lines.add(pins["source"] if pins["drain"] == node else pins["drain"])
        if len(lines) > 1:
            raise MeasureError(f"the copy on {node} feeds {len(lines)} lines: {', '.join(sorted(lines))}")
        line = lines.pop() if lines else node
        lengths, width = set(), 0.0
        for device in bottoms:
            for name in ("w", "l"):
                if name not in device["params"]:
                    raise MeasureError(f"{'.'.join(device['path'])} has no {name}")
            lengths.add(round(netlist.number(device["params"]["l"]), 12))
            width += netlist.number(device["params"]["w"]) * netlist.number(device["params"].get("m", "1"))
        if len(lengths) != 1:
            raise MeasureError(f"the copy on {line} mixes lengths")
        feeds = [(netlist.device_name(device), 1.0 if netlist.terminals(device)["drain"] == line else -1.0)
                 for device in (cascodes or bottoms)]
        copies.append({"name": line, "line": line, "cascoded": bool(cascodes), "width": width,
                       "length": lengths.pop(), "feeds": feeds})
    return copies


def read_probes(path):
    """Device currents that the bias deck prints, 'ids DEVICE = value' with 'sdint DEVICE = +1 or -1',
    as current into each device's drain in the netlist."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    printed = {"ids": {}, "sdint": {}}
    with open(path) as handle:
        for line in handle:
            match = PROBED.fullmatch(line.strip())
            if not match:
                continue
            kind, device, value = match.groups()
            if device in printed[kind]:
                raise MeasureError(f"{path}: {kind} of {device} printed twice")
            try:
                printed[kind][device] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: {kind} of {device} is not a number") from None
            if not math.isfinite(printed[kind][device]):
                raise MeasureError(f"{path}: {kind} of {device} is not finite")
    currents = {}
    for device, current in printed["ids"].items():
        orientation = printed["sdint"].get(device)
        if orientation not in (1.0, -1.0):
            raise MeasureError(f"{path}: {device} has no orientation of +1 or -1")
        currents[device] = orientation * current
    return currents


def line_currents(copies, currents):
    """Current drawn from each line, the sum over the fingers that feed it."""
    lines = {}
    for copy in copies:
        missing = [device for device, _ in copy["feeds"] if device not in currents]
        if missing:
            raise MeasureError(f"no current printed for {missing[0]} on {copy['line']}")
        lines[copy["name"]] = sum(sign * currents[device] for device, sign in copy["feeds"])
    return lines


def bias_lines(copies, currents, reference_current):
    """Current, design and deviation in percent of every line. The design is the reference
    current scaled by the copy's width over the reference's."""
    references = [copy for copy in copies if copy["line"] == "ngate"]
    if len(references) != 1:
        raise MeasureError(f"{len(references)} reference copies on ngate, expected one")
    reference = references[0]
    missing = [line for line in ROW_LINES if line not in {copy["line"] for copy in copies}]
    if missing:
        raise MeasureError(f"no copy feeds {', '.join(missing)}")
    lines = []
    for copy in copies:
        if copy is reference:
            continue
        if not math.isclose(copy["length"], reference["length"], rel_tol=1e-6):
            raise MeasureError(f"the copy on {copy['line']} is not of the reference's length")
        design = reference_current * copy["width"] / reference["width"]
        current = currents[copy["name"]]
        if copy["line"] in ROW_LINES and not current > 0:
            raise MeasureError(f"{copy['line']} carries {current:.4g} A, no current into its copy")
        lines.append((copy["line"], copy["cascoded"], current, design, 100.0 * (current / design - 1.0)))
    return lines


def bench_bias(folder):
    circuits, top = netlist.read_deck(os.path.join(folder, "run.sp"))
    copies = bias_copies(netlist.leaves(circuits, top))
    log = os.path.join(folder, "run.log")
    reference_current = read_figures(log, ["ibias"])["ibias"]
    if not reference_current > 0:
        raise MeasureError("the reference current is not positive")
    lines = bias_lines(copies, line_currents(copies, read_probes(log)), reference_current)
    for line, _, current, design, error in lines:
        emit(f"{line}_ua", current * 1e6)
        emit(f"{line}_design_ua", design * 1e6)
        emit(f"{line}_error_pct", error, 3)
    emit("line_error_pct", max(abs(error) for line, _, _, _, error in lines if line in ROW_LINES), 3)


TRIM_COLUMNS = ["time", "trim", "done", "sign", "bit4", "bit3", "bit2", "bit1", "bit0"]


def trim_code(table, when, vdd):
    """Signed trim code read from the code_out pins at a time after the search, in mission mode."""
    level = vdd / 2.0
    if np.max(table["trim"]) < level:
        raise MeasureError("trim_en never rose")
    if sample_at(table["time"], table["trim"], when) > level:
        raise MeasureError("trim_en is still high in mission mode")
    return search_code(table, when, vdd)


def search_code(table, when, vdd):
    """Signed code on the code_out pins while done is high.

    A float, so that the two zero codes stay apart (-0 has the sign bit set).
    """
    level = vdd / 2.0
    if sample_at(table["time"], table["done"], when) < level:
        raise MeasureError("done is not high, the search did not finish")
    magnitude = 0
    for bit in range(4, -1, -1):
        magnitude = 2 * magnitude + (sample_at(table["time"], table[f"bit{bit}"], when) > level)
    negative = sample_at(table["time"], table["sign"], when) > level
    return math.copysign(float(magnitude), -1.0 if negative else 1.0)


def pin_offset(table, when):
    """Input offset at the amplifier's own pins, v(inp) - v(inm)."""
    return sample_at(table["time"], table["v(inp)"], when) - sample_at(table["time"], table["inm"], when)


def bench_trim(folder, when, vdd):
    table = read_table(os.path.join(folder, "trim"), TRIM_COLUMNS + ["v(inp)", "inm"])
    print(f"code = {trim_code(table, when, vdd):g}")
    emit("offset_mv", pin_offset(table, when) * 1e3)


# power-down

def window_average(time, value, start, stop):
    """Time average from start to stop, trapezoidal, since the solver's steps are uneven."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2.0 / (stop - start))


def is_high(time, logic, supply, start, stop):
    inside = (time >= start) & (time <= stop)
    return bool(np.any(inside)) and bool(np.all(logic[inside] > supply[inside] / 2.0))


def falling_edge(time, logic, supply):
    """First time that logic falls through half the supply after it has been high."""
    level = logic - supply / 2.0
    high = np.nonzero(level > 0)[0]
    if len(high) == 0:
        raise MeasureError("the logic line is never high")
    low = np.nonzero(level[high[0]:] <= 0)[0]
    if len(low) == 0:
        raise MeasureError("the logic line never falls")
    index = high[0] + low[0]
    return float(np.interp(0.0, [level[index], level[index - 1]], [time[index], time[index - 1]]))


def pd_supply_current(time, current, supply, pd, start, stop):
    if not is_high(time, pd, supply, start, stop):
        raise MeasureError("pd is not high throughout the window")
    average = window_average(time, current, start, stop)
    if average <= 0:
        raise MeasureError("the supply takes current in, which no leakage path does")
    return average


def bench_pd_current(folder, start, stop):
    table = read_table(os.path.join(folder, "pd_current"), ["time", "supply", "v(vdd)", "v(pd)", "v(ibias)"])
    current = pd_supply_current(table["time"], table["supply"], table["v(vdd)"], table["v(pd)"], start, stop)
    print(f"ibias_pin_v = {sample_at(table['time'], table['v(ibias)'], stop):.4g}")
    emit("pd_current_ua", current * 1e6)


def wake_time(time, out, pd, supply, fraction):
    """Time from pd falling until out stays within fraction of its value at the end of the run."""
    fall = falling_edge(time, pd, supply)
    final = out[-1]
    if final <= 0:
        raise MeasureError("out is not positive at the end of the run")
    if abs(sample_at(time, out, fall)) > 0.1 * final:
        raise MeasureError("out was not held at vss in power-down")
    return settling_time(time, out, fall, time[-1], fraction * final)


def bench_wake(folder, runs, fraction):
    times = []
    for run in runs:
        table = read_table(os.path.join(folder, f"wake_{run}"), ["time", "v(out)", "v(pd)", "v(vdd)"])
        wake = wake_time(table["time"], table["v(out)"], table["v(pd)"], table["v(vdd)"], fraction)
        print(f"wake_us_{run} = {wake * 1e6:.4g}")
        times.append(wake)
    emit("wake_us", worst(times, max) * 1e6)


def is_low(time, logic, supply, start, stop):
    inside = (time >= start) & (time <= stop)
    return bool(np.any(inside)) and bool(np.all(logic[inside] < supply[inside] / 2.0))


def kept_bits(code):
    """Magnitude bits set in a signed code."""
    if code != int(code) or abs(code) > 31:
        raise MeasureError(f"{code} is not a code of the six-bit trim")
    return bin(int(abs(code))).count("1")


def same_code(first, second):
    return first == second and math.copysign(1.0, first) == math.copysign(1.0, second)


MODECHANGE_COLUMNS = TRIM_COLUMNS + ["supply", "v(vdd)", "v(pd)", "v(inp)", "v(out)"]


def bench_modechange(folder, alone, trimming, codes, when, vdd):
    """pd pulsed in mission mode and during a search.

    alone and trimming are (start, stop) windows of pd current with trim_en low and high;
    codes are the times of the undisturbed, the disturbed and the later search's results;
    when ends the mission-mode pulse's recovery.
    """
    table = read_table(os.path.join(folder, "modechange"), MODECHANGE_COLUMNS)
    time, supply, pd, out = table["time"], table["v(vdd)"], table["v(pd)"], table["v(out)"]

    # mission mode
    if not is_low(time, table["trim"], supply, alone[0], when):
        raise MeasureError("trim_en is not low through the mission-mode pulse")
    if sample_at(time, pd, when) > vdd / 2.0:
        raise MeasureError("pd is still high at the end of the recovery")
    current_alone = pd_supply_current(time, table["supply"], supply, pd, *alone)
    pulse = (time >= alone[0]) & (time <= when)
    recovery = wake_time(time[pulse], out[pulse], pd[pulse], supply[pulse], 1e-3)
    error = sample_at(time, out, when) - 4.0 * sample_at(time, table["v(inp)"], when)

    # during a search
    if not is_high(time, table["trim"], supply, *trimming):
        raise MeasureError("trim_en is not high through the pd window of the search")
    current_trimming = pd_supply_current(time, table["supply"], supply, pd, *trimming)
    if len(codes) != 3:
        raise MeasureError("three code times are needed: undisturbed, disturbed and after wake-up")
    first, disturbed, after = (search_code(table, moment, vdd) for moment in codes)

    print(f"code_first = {first:g}")
    print(f"kept_bits_first = {kept_bits(first)}")
    print(f"code_in_pd = {disturbed:g}")
    print(f"code_after_wake = {after:g}")
    emit("codes_differ", 0.0 if same_code(first, after) else 1.0)
    print(f"pd_current_alone_ua = {current_alone * 1e6:.4g}")
    print(f"pd_current_trimming_ua = {current_trimming * 1e6:.4g}")
    emit("pd_trim_extra_ua", (current_trimming - current_alone) * 1e6)
    print(f"recovery_us = {recovery * 1e6:.4g}")
    emit("recovery_error_mv", abs(error) * 1e3)


def parse_window(text):
    start, colon, stop = text.partition(":")
    if not colon:
        raise ValueError(f"window '{text}' is not START:STOP")
    return float(start), float(stop)


def parse_points(text):
    points = []
    for item in text.split(","):
        when, _, level = item.partition(":")
        points.append((float(when), float(level)))
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["openloop", "loop", "step", "pretrim", "trim", "function", "noise",
                                          "pd_current", "wake", "modechange", "bias"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--runs", default="50mv,125mv,200mv")
    parser.add_argument("--edges", default="")
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--stop", type=float, default=0.0)
    parser.add_argument("--band", type=float, default=0.0)
    parser.add_argument("--table", default="step")
    parser.add_argument("--points", default="")
    parser.add_argument("--when", type=float, default=265e-6)
    parser.add_argument("--alone", default="")
    parser.add_argument("--trimming", default="")
    parser.add_argument("--codes", default="")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    runs = args.runs.split(",")
    if args.bench in ("trim", "function", "modechange") and not args.vdd > 0:
        print(f"measure {args.bench}: no supply voltage (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 1
    try:
        if args.bench == "openloop":
            bench_openloop(args.folder, runs)
        elif args.bench == "loop":
            bench_loop(args.folder, runs)
        elif args.bench == "step":
            edges = [float(edge) for edge in args.edges.split(",")]
            bench_step(args.folder, edges, args.stop, args.band, args.table)
        elif args.bench == "noise":
            bench_noise_groups(args.folder, 1e6, bench_noise(args.folder, 1e6))
        elif args.bench == "pretrim":
            bench_pretrim(args.folder)
        elif args.bench == "bias":
            bench_bias(args.folder)
        elif args.bench == "trim":
            bench_trim(args.folder, args.when, args.vdd)
        elif args.bench == "pd_current":
            bench_pd_current(args.folder, args.start, args.stop)
        elif args.bench == "wake":
            bench_wake(args.folder, runs, 1e-3)
        elif args.bench == "modechange":
            codes = [float(moment) for moment in args.codes.split(",")]
            bench_modechange(args.folder, parse_window(args.alone), parse_window(args.trimming),
                             codes, args.when, args.vdd)
        else:
            bench_function(args.folder, parse_points(args.points), args.when, args.vdd)
    except (MeasureError, netlist.NetlistError, ValueError) as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
