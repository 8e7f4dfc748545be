#!/usr/bin/env python3
"""Figures of the chatrim benches, read from the files that each deck writes with wrdata."""

import argparse
import math
import os
import sys

import numpy as np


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
    margins = []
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
        print(f"phase_margin_deg_{run} = {margin:.4g}")
        print(f"crossover_mhz_{run} = {unity / 1e6:.4g}")
        margins.append(margin)
    emit("phase_margin_deg", worst(margins, min))


def bench_step(folder, edges, stop, band):
    table = read_table(os.path.join(folder, "step"), ["time", "v(out)"])
    table["out"] = table["v(out)"]
    times = []
    for index, edge in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else stop
        settle = settling_time(table["time"], table["out"], edge, end, band)
        print(f"settle_ns_{index} = {settle * 1e9:.4g}")
        times.append(settle)
    emit("settle_ns", worst(times, max) * 1e9)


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
    emit("input_noise_nv", log_interp(table["frequency"], table["inoise_spectrum"], at) * 1e9)


TRIM_COLUMNS = ["time", "trim", "done", "sign", "bit4", "bit3", "bit2", "bit1", "bit0"]


def trim_code(table, when, vdd):
    """Signed trim code read from the code_out pins at a time after the search.

    A float, so that the two zero codes stay apart (-0 has the sign bit set).
    """
    level = vdd / 2.0
    if sample_at(table["time"], table["done"], when) < level:
        raise MeasureError("done is not high, the search did not finish")
    if np.max(table["trim"]) < level:
        raise MeasureError("trim_en never rose")
    if sample_at(table["time"], table["trim"], when) > level:
        raise MeasureError("trim_en is still high in mission mode")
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


def parse_points(text):
    points = []
    for item in text.split(","):
        when, _, level = item.partition(":")
        points.append((float(when), float(level)))
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["openloop", "loop", "step", "pretrim", "trim", "function", "noise"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--runs", default="50mv,125mv,200mv")
    parser.add_argument("--edges", default="")
    parser.add_argument("--stop", type=float, default=0.0)
    parser.add_argument("--band", type=float, default=0.0)
    parser.add_argument("--points", default="")
    parser.add_argument("--when", type=float, default=265e-6)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    runs = args.runs.split(",")
    if args.bench in ("trim", "function") and not args.vdd > 0:
        print(f"measure {args.bench}: no supply voltage (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 1
    try:
        if args.bench == "openloop":
            bench_openloop(args.folder, runs)
        elif args.bench == "loop":
            bench_loop(args.folder, runs)
        elif args.bench == "step":
            edges = [float(edge) for edge in args.edges.split(",")]
            bench_step(args.folder, edges, args.stop, args.band)
        elif args.bench == "noise":
            bench_noise(args.folder, 1e6)
        elif args.bench == "pretrim":
            bench_pretrim(args.folder)
        elif args.bench == "trim":
            bench_trim(args.folder, args.when, args.vdd)
        else:
            bench_function(args.folder, parse_points(args.points), args.when, args.vdd)
    except (MeasureError, ValueError) as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
