#!/usr/bin/env python3
"""Draw the datasheet's curves and write its tables from a signoff run and the production targets.

The PNG files under doc/plots and the tables doc/datasheet_characteristics.rst,
doc/datasheet_model.rst and doc/datasheet_views.rst are generated: rerun this script
after `signoff run signoff/chatrim.toml` and `make trim-codes SAMPLE=0` instead of editing them.
"""

import argparse
import csv
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "model")]

import chatrim_model as model  # noqa: E402
import measure  # noqa: E402

TWO_PI = 2 * math.pi
plt = None
SIZE = (6.4, 4.0)
# edges of the step benches' input
RISING = 0.2e-6
FALLING = 0.7e-6
DPI = 90


class PlotError(Exception):
    pass


def pyplot():
    """matplotlib, loaded only to draw, so that the readers and tables need numpy alone."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


# figures that the model bench prints and the datasheet uses
MODEL_FIGURES = [
    "a0_db", "p1_khz", "mirror_pole_mhz", "mirror_zero_mhz", "far_pole_mhz", "far_zero_mhz", "pair_mhz",
    "pair_zeta", "rhp_zero_mhz", "beta0", "loop_t0_db", "loop_p1_khz", "loop_mirror_pole_mhz", "loop_mirror_zero_mhz",
    "loop_far_pole_mhz", "loop_far_zero_mhz", "loop_pair_mhz", "loop_pair_zeta", "loop_rhp_zero_mhz", "ugf_mhz", "transistor_ugf_mhz", "phase_margin_deg", "settle_ns",
    "transistor_settle_ns", "noise_white_nv", "noise_corner_khz", "noise_nv", "offset_sigma_mv", "systematic_mv",
    "lsb_mv", "dac_atom_sigma_pct", "posttrim_sigma_mv", "posttrim_max_mv", "posttrim_yield_pct",
    "gain_error_loop_pct", "error_mv", "error_p99_mv",
]


def model_figures(spec, corner):
    return measure.read_figures(os.path.join(spec, "model", corner, "command.log"), MODEL_FIGURES)


def fitted_loop(values, prefix, dc_name):
    mhz = lambda name: TWO_PI * values[prefix + name] * 1e6
    return model.OpenLoop(
        a0=10 ** (values[dc_name] / 20), p1=TWO_PI * values[prefix + "p1_khz"] * 1e3,
        pm=mhz("mirror_pole_mhz"), zm=mhz("mirror_zero_mhz"), wn=mhz("pair_mhz"), zeta=values[prefix + "pair_zeta"],
        zr=mhz("rhp_zero_mhz"), pf=mhz("far_pole_mhz"), zf=mhz("far_zero_mhz")).check()


def model_parts(values):
    """The model's open loop and its loop gain, each fitted in the open loop's form."""
    return fitted_loop(values, "", "a0_db"), fitted_loop(values, "loop_", "loop_t0_db")


def bode_figure(folder, name, title, label, transistors, predicted, phase_line=None):
    """Gain and phase of the transistors' run and of the model, each given as (freq, response)."""
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for (freq, response), style, legend in ((transistors, "-", "transistors, extracted core"),
                                            (predicted, "--", "model")):
        gain.semilogx(freq, 20 * np.log10(np.abs(response)), style, label=legend)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(response))), style, label=legend)
    gain.set_ylabel(label)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title(title)
    gain.axhline(0, color="grey", linewidth=0.5)
    if phase_line is not None:
        phase.axhline(phase_line, color="grey", linewidth=0.5)
    gain.legend()
    gain.grid(True, which="both", linewidth=0.3)
    phase.grid(True, which="both", linewidth=0.3)
    save(figure, folder, name)


def save(figure, folder, name):
    figure.tight_layout()
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def open_loop_plot(spec, values, folder):
    table = measure.read_table(os.path.join(spec, "openloop", "tt", "openloop_125mv"),
                               ["frequency", "gain.re", "gain.im"])
    freq = table["frequency"]
    loop, _ = model_parts(values)
    band = freq <= 1e9
    bode_figure(folder, "open_loop.png", "Open loop at tt, inp 0.125 V, 2 pF load", "gain (dB)",
                (freq, measure.complex_column(table, "gain")), (freq[band], loop(2j * np.pi * freq[band])))


def loop_gain_plot(spec, values, folder):
    base = os.path.join(spec, "loop", "tt")
    voltage = measure.read_table(os.path.join(base, "loop_v_125mv"), ["frequency", "vf.re", "vf.im", "vb.re", "vb.im"])
    current = measure.read_table(os.path.join(base, "loop_i_125mv"), ["frequency", "if.re", "if.im", "ib.re", "ib.im"])
    freq = voltage["frequency"]
    measured = measure.tian_loop_gain(
        (measure.complex_column(voltage, "vf"), measure.complex_column(voltage, "vb")),
        (measure.complex_column(current, "if"), measure.complex_column(current, "ib")))
    _, loop_gain = model_parts(values)
    band = freq <= 1e9
    predicted = loop_gain(2j * np.pi * freq[band])
    bode_figure(folder, "loop_gain.png", "Loop gain with the divider closed at tt, inp 0.125 V", "loop gain (dB)",
                (freq, measured), (freq[band], predicted), phase_line=-180)


def step_axes(figure, axes, title, folder, name):
    axes.set_xlabel("time after the input edge (ns)")
    axes.set_ylabel("out (V)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    save(figure, folder, name)


def step_plot(spec, values, folder, corners):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        table = measure.read_table(os.path.join(spec, "step", corner, "step"), ["time", "v(out)"])
        window = (table["time"] >= RISING - 0.02e-6) & (table["time"] <= RISING + 0.12e-6)
        axes.plot((table["time"][window] - RISING) * 1e9, table["v(out)"][window], label=f"transistors, {corner}")
    step_axes(figure, axes, "Closed-loop step, 0.3 to 0.7 V into 2 pF", folder, "step.png")


def view_step_plot(spec, folder, corner):
    figure, axes = plt.subplots(figsize=SIZE)
    for label, path in (("transistors", os.path.join(spec, "model", corner, "step")),
                        ("Verilog-A view", os.path.join(spec, "model", corner, "view", "step"))):
        table = measure.read_table(path, ["time", "v(out)"])
        window = (table["time"] >= RISING - 0.02e-6) & (table["time"] <= RISING + 0.12e-6)
        axes.plot((table["time"][window] - RISING) * 1e9, table["v(out)"][window], label=f"{label}, {corner}")
    step_axes(figure, axes, "Closed-loop step, 0.3 to 0.7 V into 2 pF, view and transistors", folder, "view_step.png")


def full_step_plot(spec, folder, corners):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        table = measure.read_table(os.path.join(spec, "fullstep", corner, "fullstep"), ["time", "v(out)"])
        for edge, style in ((RISING, "-"), (FALLING, "--")):
            window = (table["time"] >= edge - 0.02e-6) & (table["time"] <= edge + 0.12e-6)
            label = f"{corner}, {'rising' if edge == RISING else 'falling'}"
            axes.plot((table["time"][window] - edge) * 1e9, table["v(out)"][window], style, label=label)
    step_axes(figure, axes, "Closed-loop full-scale step, 0.2 to 0.8 V and back into 2 pF", folder, "full_step.png")


def read_codes(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing, run make trim-codes SAMPLE=0")
    rows = []
    for line in open(path):
        words = line.split()
        if len(words) == 3 and words[0] in ("0", "1"):
            rows.append((int(words[0]), int(words[1]), float(words[2])))
    if len(rows) != 64:
        raise PlotError(f"{path}: {len(rows)} codes, expected 64")
    return rows


def code_plot(path, folder):
    rows = read_codes(path)
    figure, axes = plt.subplots(figsize=SIZE)
    for sign, marker, label in ((0, "o", "sign 0"), (1, "s", "sign 1")):
        points = sorted((magnitude if sign == 0 else -magnitude, offset) for s, magnitude, offset in rows if s == sign)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker, markersize=3, label=label)
    axes.set_xlabel("fuse code (sign 1 drawn negative)")
    axes.set_ylabel("offset at the pins (mV)")
    axes.set_title("Offset against the fuse code, mission mode, tt without mismatch")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    save(figure, folder, "offset_code.png")


def sample_figures(spec, bench, corner, name):
    values = []
    folders = sorted(f for f in os.listdir(os.path.join(spec, bench)) if f.startswith(f"{corner}_sample_"))
    for sample in folders:
        values.append(measure.read_figures(os.path.join(spec, bench, sample, "post.log"), [name])[name])
    if not values:
        raise PlotError(f"no samples of {bench} at {corner}")
    return np.array(values)


def histogram_plot(spec, values, folder):
    pretrim = sample_figures(spec, "pretrim", "tt", "offset_mv")
    trimmed = sample_figures(spec, "trim", "tt", "offset_mv")
    _, residue, _, _ = model.posttrim_draw(200000, 20261225, values["systematic_mv"] * 1e-3,
                                           values["offset_sigma_mv"] * 1e-3, values["lsb_mv"] * 1e-3,
                                           values["dac_atom_sigma_pct"] / 100, values["dac_atom_sigma_pct"] / 100)
    figure, (before, after) = plt.subplots(1, 2, figsize=SIZE)
    before.hist(pretrim, bins=np.linspace(-4, 4, 17), density=True, alpha=0.6,
                label=f"{len(pretrim)} transistor samples")
    axis = np.linspace(-4, 4, 200)
    sigma = values["offset_sigma_mv"]
    before.plot(axis, np.exp(-0.5 * ((axis - values["systematic_mv"]) / sigma) ** 2) / (sigma * math.sqrt(TWO_PI)),
                "--", label="model")
    before.set_xlabel("pre-trim offset (mV)")
    before.set_title("Before trim, tt")
    before.legend(fontsize=7)
    after.hist(residue * 1e3, bins=np.linspace(-0.6, 0.6, 25), density=True, alpha=0.4, label="model, 200,000 parts")
    after.hist(trimmed, bins=np.linspace(-0.6, 0.6, 25), density=True, alpha=0.6,
               label=f"{len(trimmed)} transistor samples")
    after.set_xlabel("trimmed offset (mV)")
    after.set_title("After trim, tt")
    after.legend(fontsize=7)
    save(figure, folder, "offset_histograms.png")


def noise_plot(spec, values, folder):
    table = measure.read_table(os.path.join(spec, "noise", "tt", "noise"), ["frequency", "inoise_spectrum"])
    freq = table["frequency"]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(freq, table["inoise_spectrum"] * 1e9, label=".noise, extracted core")
    axes.loglog(freq, model.noise_density(freq, values["noise_white_nv"], values["noise_corner_khz"] * 1e3), "--",
                label="model fit")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise in closed loop at tt, estimate from .noise")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, folder, "noise.png")


# tables

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]

# row, parameter, condition, unit, digits
CHARACTERISTICS = [
    ("dc_gain", "Open-loop DC gain", "worst of inp 0.05, 0.125, 0.2 V, 2 pF", "dB", 3),
    ("ugf", "Unity-gain frequency", "open loop, 2 pF and divider", "MHz", 3),
    ("phase_margin", "Phase margin", "gain of 4 closed, 2 pF", "deg", 3),
    ("settling", "Settling to 0.1 %", "0.3 to 0.7 V output step and back", "ns", 3),
    ("full_step_settling", "Settling to 0.1 %, full scale", "0.2 to 0.8 V output step and back", "ns", 3),
    ("full_step_overshoot", "Overshoot, full scale", "0.2 to 0.8 V output step and back", "mV", 2),
    ("gain_margin", "Gain margin", "gain of 4 closed, 2 pF", "dB", 3),
    ("function", "Output error after trim", "out - 4 inp at 0.05, 0.125, 0.2 V", "mV", 3),
    ("offset_trimmed", "Offset after trim", "20 mismatch samples at tt", "mV", 3),
    ("offset_pretrim", "Offset before trim, sigma", "20 mismatch samples", "mV", 3),
    ("trim_range_pos", "Trim range, positive", "full positive code", "mV", 3),
    ("trim_range_neg", "Trim range, negative", "full negative code", "mV", 3),
    ("supply_current", "Supply current", "mission mode, tt, 1.2 V, 27 C", "mA", 3),
    ("input_noise", "Input noise density", "1 MHz, closed loop, from .noise", "nV/rtHz", 3),
    ("psrr", "Supply rejection", "1 MHz", "dB", 3),
    ("pair_margin", "Input pair headroom", "inp 0.05 V, above the knee", "V", 2),
    ("load_margin", "Output headroom", "out 0.8 V, above the load's knee", "V", 2),
    ("bias_lines", "Bias line error", "worst of tail, load, fold and DAC lines", "%", 2),
    ("pd_current", "Power-down current", "pd high, reference included", "uA", 2),
    ("wake", "Wake-up time", "pd falling to out within 0.1 %, inp 0.05 and 0.2 V", "us", 3),
]

# device groups of the noise bench, in the order of the table
NOISE_GROUPS = [("pair", "input pair"), ("mirror", "bottom mirror"), ("fold", "fold sources"),
                ("divider", "divider"), ("switch", "switch"), ("bias", "bias"), ("cascode", "cascodes"),
                ("dac", "trim DAC")]

# model figure, transistor row (or model figure of the transistor run), label, unit
AGAINST = [
    ("ugf_mhz", "transistor_ugf_mhz", "UGF at inp 0.125 V", "MHz"),
    ("phase_margin_deg", "phase_margin", "phase margin", "deg"),
    ("settle_ns", "transistor_settle_ns", "settling", "ns"),
    ("noise_nv", "input_noise", "noise at 1 MHz", "nV/rtHz"),
    ("offset_sigma_mv", "offset_pretrim", "pre-trim sigma", "mV"),
    ("error_mv", "function", "output error", "mV"),
]


def read_values(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            try:
                values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
            except (KeyError, ValueError):
                raise PlotError(f"{path}: unreadable line {entry}") from None
    return values


def number(value, digits):
    return f"{value:.{digits}g}"


def characteristics_table(values):
    lines = [".. list-table:: Electrical characteristics",
             "   :header-rows: 1", "",
             "   * - Parameter", "     - Condition", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Corners"]
    for row, parameter, condition, unit, digits in CHARACTERISTICS:
        if row not in values:
            raise PlotError(f"row {row} is not in the run's values")
        entries = values[row]
        numbers = [value for _, value in entries]
        typical = [value for where, value in entries if re.split("[ ,]", where)[0] == "tt"]
        corners = sorted({re.split("[ ,]", where)[0] for where, _ in entries}, key=CORNERS.index)
        lines += [f"   * - {parameter}", f"     - {condition}", f"     - {number(min(numbers), digits)}",
                  f"     - {number(typical[0], digits) if len(typical) == 1 else '-'}",
                  f"     - {number(max(numbers), digits)}", f"     - {unit}",
                  f"     - {len(corners) if len(corners) > 1 else corners[0]}"]
    return "\n".join(lines)


def model_table(spec, values):
    models = {corner: model_figures(spec, corner) for corner in CORNERS}
    rows = {row: dict(entries) for row, entries in values.items()}
    lines = [".. list-table:: Model against transistors (model / transistors)",
             "   :header-rows: 1", "",
             "   * - Corner"] + [f"     - {label} ({unit})" for _, _, label, unit in AGAINST]
    for corner in CORNERS:
        lines.append(f"   * - {corner}")
        for figure, reference, _, _ in AGAINST:
            mine = models[corner][figure]
            if reference in models[corner]:
                theirs = models[corner][reference]
            elif reference == "offset_pretrim":
                theirs = next((value for where, value in values[reference] if re.split("[ ,]", where)[0] == corner),
                              None)
            else:
                theirs = rows[reference][corner]
            lines.append(f"     - {number(mine, 3)} / {number(theirs, 3) if theirs is not None else '-'}")
    lines += ["", ".. list-table:: Model figures of the trim and the gain error", "   :header-rows: 1", "",
              "   * - Corner", "     - LSB (mV)", "     - post-trim sigma (mV)", "     - largest post-trim (mV)",
              "     - within 0.6 mV (%)", "     - loop gain error (%)", "     - output error, 99th percentile (mV)"]
    for corner in CORNERS:
        m = models[corner]
        lines += [f"   * - {corner}", f"     - {number(m['lsb_mv'], 3)}", f"     - {number(m['posttrim_sigma_mv'], 3)}",
                  f"     - {number(m['posttrim_max_mv'], 3)}", f"     - {number(m['posttrim_yield_pct'], 6)}",
                  f"     - {number(m['gain_error_loop_pct'], 3)}", f"     - {number(m['error_p99_mv'], 3)}"]
    return "\n".join(lines)


VIEW_FIGURES = [
    ("vamodel_crossover_mhz", "transistor_crossover_mhz", "loop crossover (MHz)"),
    ("vamodel_pm_deg", "transistor_pm_deg", "phase margin (deg)"),
    ("vamodel_settle_ns", "transistor_settle_ns", "0.1 % settling (ns)"),
    ("vamodel_slope_rise_v_us", "transistor_slope_rise_v_us", "rising slope (V/us)"),
    ("vamodel_slope_fall_v_us", "transistor_slope_fall_v_us", "falling slope (V/us)"),
]
VIEW_TYPICAL = [
    ("vamodel_noise_nv", "transistor_noise_nv", "noise at 1 MHz (nV/rtHz)"),
    ("vamodel_pd_current_ua", "transistor_pd_current_ua", "power-down current (uA)"),
    ("vamodel_wake_us", "transistor_wake_us", "wake-up (us)"),
]
CODES_FIGURES = ["offset_mv", "code_transistors", "code_model", "error_mv_transistors", "error_mv_model",
                 "error_diff_mv", "cpu_transistors_s", "cpu_model_s", "cpu_ratio"]


def views_table(spec):
    names = [name for pair in VIEW_FIGURES for name in pair[:2]]
    lines = [".. list-table:: The Verilog-A view against the transistors (view / transistors)",
             "   :header-rows: 1", "",
             "   * - Corner"] + [f"     - {label}" for _, _, label in VIEW_FIGURES]
    for corner in CORNERS:
        found = measure.read_figures(os.path.join(spec, "model", corner, "command.log"), names)
        lines.append(f"   * - {corner}")
        lines += [f"     - {number(found[mine], 3)} / {number(found[theirs], 3)}" for mine, theirs, _ in VIEW_FIGURES]
    names = [name for pair in VIEW_TYPICAL for name in pair[:2]]
    found = measure.read_figures(os.path.join(spec, "model", "tt", "command.log"), names)
    lines += ["", ".. list-table:: The view against the transistors at tt (view / transistors)",
              "   :header-rows: 1", "", "   * - Figure", "     - View", "     - Transistors"]
    for mine, theirs, label in VIEW_TYPICAL:
        lines += [f"   * - {label}", f"     - {number(found[mine], 3)}", f"     - {number(found[theirs], 3)}"]
    folder = os.path.join(spec, "vamodel_codes")
    samples = sorted((name for name in os.listdir(folder) if name.startswith("tt_sample_")),
                     key=lambda name: int(name.rsplit("_", 1)[1])) if os.path.isdir(folder) else []
    if not samples:
        raise PlotError(f"{folder}: no mismatch sample of the codes bench")
    lines += ["", ".. list-table:: Function sequence on mismatch samples at tt, trim logic in the loop",
              "   :header-rows: 1", "", "   * - Sample", "     - pre-trim offset (mV)", "     - code, transistors",
              "     - code, view", "     - output error, transistors (mV)", "     - output error, view (mV)",
              "     - largest difference at one input (mV)", "     - CPU, transistors (s)", "     - CPU, view (s)",
              "     - ratio"]
    for sample in samples:
        found = measure.read_figures(os.path.join(folder, sample, "command.log"), CODES_FIGURES)
        lines += [f"   * - {sample.rsplit('_', 1)[1]}", f"     - {number(found['offset_mv'], 3)}",
                  f"     - {found['code_transistors']:+g}", f"     - {found['code_model']:+g}",
                  f"     - {number(found['error_mv_transistors'], 3)}", f"     - {number(found['error_mv_model'], 3)}",
                  f"     - {number(found['error_diff_mv'], 2)}", f"     - {number(found['cpu_transistors_s'], 3)}",
                  f"     - {number(found['cpu_model_s'], 3)}", f"     - {number(found['cpu_ratio'], 3)}"]
    return "\n".join(lines)


def noise_table(spec):
    names = ["input_noise_nv"] + [f"noise_{group}_nv" for group, _ in NOISE_GROUPS]
    lines = [".. list-table:: Input-referred noise at 1 MHz by device group (nV/rtHz)",
             "   :header-rows: 1", "",
             "   * - Corner", "     - total"] + [f"     - {label}" for _, label in NOISE_GROUPS]
    for corner in CORNERS:
        found = measure.read_figures(os.path.join(spec, "noise", corner, "post.log"), names)
        lines += [f"   * - {corner}"] + [f"     - {number(found[name], 3)}" for name in names]
    return "\n".join(lines)


def power_down_table(values):
    rows = {row: {re.split("[ ,]", where)[0]: value for where, value in values[row]} for row in ("pd_current", "wake")
            if row in values}
    if len(rows) != 2:
        raise PlotError("the run's values hold no pd_current or no wake row")
    lines = [".. list-table:: Power-down current and wake-up time", "   :header-rows: 1", "",
             "   * - Corner", "     - current (uA)", "     - wake-up, worst of inp 0.05 and 0.2 V (us)"]
    for corner in CORNERS:
        if corner not in rows["pd_current"] or corner not in rows["wake"]:
            raise PlotError(f"no power-down figure at {corner}")
        lines += [f"   * - {corner}", f"     - {number(rows['pd_current'][corner], 2)}",
                  f"     - {number(rows['wake'][corner], 3)}"]
    return "\n".join(lines)


def write_tables(spec, folder):
    values = read_values(os.path.join(spec, "values.csv"))
    stamp = ".. generated by doc/datasheet_figures.py from build/signoff/chatrim, do not edit\n\n"
    for name, text in (("datasheet_characteristics.rst", characteristics_table(values)),
                       ("datasheet_model.rst", model_table(spec, values)),
                       ("datasheet_noise.rst", noise_table(spec)),
                       ("datasheet_power_down.rst", power_down_table(values)),
                       ("datasheet_views.rst", views_table(spec))):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(stamp + text + "\n")
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "chatrim"))
    parser.add_argument("--codes", default=os.path.join(ROOT, "build", "production", "codes_tt_sample_0.txt"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    args = parser.parse_args(argv)
    spec = os.path.join(args.run, "spec")
    os.makedirs(args.out, exist_ok=True)
    global plt
    plt = pyplot()
    try:
        values = model_figures(spec, "tt")
        open_loop_plot(spec, values, args.out)
        loop_gain_plot(spec, values, args.out)
        step_plot(spec, values, args.out, ["tt", "ss_hot"])
        full_step_plot(spec, args.out, ["tt", "ff_cold"])
        view_step_plot(spec, args.out, "tt")
        code_plot(args.codes, args.out)
        histogram_plot(spec, values, args.out)
        noise_plot(spec, values, args.out)
        write_tables(spec, os.path.join(ROOT, "doc"))
    except (PlotError, measure.MeasureError, model.ModelError, KeyError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
