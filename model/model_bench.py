#!/usr/bin/env python3
"""The model bench: block runs at one corner, the model fitted to them, and its figures."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "views"))

import chatrim_model as model  # noqa: E402
import measure  # noqa: E402
import vamodel  # noqa: E402

LEVELS = {"50mv": 0.05, "125mv": 0.125, "200mv": 0.2}
TRIM_LEVEL = 0.125
LOAD_AREA_UM2 = 36.5**2
DRAW_COUNT = 200000
DRAW_SEED = 20261225
OFFSET_LIMIT = 0.6e-3
STEP = 0.4
STEP_EDGES = (0.2e-6, 0.7e-6)
STEP_STOP = 1.2e-6
FULL_STEP_EDGES = (0.2e-6, 0.7e-6)
FULL_STEP_STOP = 1.2e-6
PD_WINDOW = (20e-6, 40e-6)
WAKE_RUNS = ("50mv", "200mv")
WAKE_FRACTION = 1e-3
NOISE_AT = 1e6
# the network is fitted up to this many times the loop's crossover
NETWORK_SPAN = 5
TYPICAL = "tt"
PRETRIM_FIGURES = ["offset_zero_positive", "offset_zero_negative", "offset_full_positive", "offset_full_negative"]
FIT_SPAN = 2.5
DEVICE_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PROBE_VALUES = ["gm", "ids"]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(Exception):
    pass


# netlist

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_subcircuits(paths):
    """Subcircuit bodies by name, continuation lines joined, comments dropped."""
    circuits, current = {}, None
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"{path}: missing")
        lines = []
        with open(path) as handle:
            for raw in handle:
                line = raw.split(";")[0].rstrip()
                if not line.strip() or line.lstrip().startswith("*"):
                    continue
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                circuits[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "body": []}
            elif keyword == ".ends":
                current = None
            elif current is not None:
                circuits[current]["body"].append(words)
    return circuits


def flatten(circuits, name, path=(), nets=None):
    """Leaf MOS devices of a subcircuit, with their nets named at its top."""
    if name not in circuits:
        raise BenchError(f"subcircuit {name} is not in the netlist")
    ports = circuits[name]["ports"]
    nets = nets or {port: port for port in ports}
    devices = []
    for words in circuits[name]["body"]:
        instance = words[0].lower()
        if not instance.startswith("x"):
            continue
        positional = [w.lower() for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        cell = positional[-1]
        pins = [nets.get(pin, "/".join(path + (pin,))) for pin in positional[:-1]]
        if cell in DEVICE_MODELS:
            if len(pins) != 4 or "w" not in params or "l" not in params:
                raise BenchError(f"{instance} in {name}: unreadable device line")
            multiplier = spice_number(params.get("m", "1"))
            devices.append({
                "path": path + (instance,), "kind": DEVICE_MODELS[cell], "cell": cell,
                "drain": pins[0], "gate": pins[1], "source": pins[2],
                "width_um": spice_number(params["w"]) * 1e6 * multiplier, "multiplier": multiplier,
                "length_um": spice_number(params["l"]) * 1e6,
            })
        elif cell in circuits:
            inner = dict(zip(circuits[cell]["ports"], pins))
            devices += flatten(circuits, cell, path + (instance,), inner)
    return devices


def capacitor_area_um2(circuits, name, top, bottom):
    for words in circuits[name]["body"]:
        positional = [w.lower() for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if positional[-1] == "cap_cmim" and {positional[0], positional[1]} == {top, bottom}:
            return spice_number(params["w"]) * spice_number(params["l"]) * 1e12
    raise BenchError(f"no cap_cmim between {top} and {bottom} in {name}")


def probe(device, value, top="xdut.xcore"):
    return f"@n.{top}.{'.'.join(device['path'])}.n{device['cell']}[{value}]"


# simulation

def prepare(folder):
    """The run folder with the kit's .spiceinit, on one thread and without the progress lines,
    which ngspice otherwise writes to the log at every step and which slowed a transient fourfold."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(kit):
        raise BenchError(f"{kit}: missing")
    os.makedirs(folder, exist_ok=True)
    with open(kit) as source, open(os.path.join(folder, ".spiceinit"), "w") as target:
        target.write(source.read() + "\nset num_threads=1\nset norefvalue\n")


def run_deck(folder, name, body, header, netlist):
    """Write a deck (title, header, cells, bench body) and run ngspice on it."""
    title, _, rest = body.partition("\n")
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n")
        handle.write(rest.replace("$ROOT", ROOT))
    log = os.path.join(folder, name + ".log")
    errors = os.path.join(folder, name + ".err")
    with open(log, "w") as output, open(errors, "w") as stderr:
        status = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=stderr,
                                 env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    complaints = open(log).read() + open(errors).read()
    if status != 0 or re.search(r"^\s*(error|fatal)", complaints, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck}, see {log} and {errors}")
    return log


def probe_lines(devices, prefix, top):
    lines = []
    for index, device in enumerate(devices):
        for value in PROBE_VALUES:
            lines.append(f"    let probe = {probe(device, value, top)}")
            lines.append(f'    echo "{prefix}_{index}_{value} = $&probe"')
    return "\n".join(lines)


def divider_legs(circuits):
    """Units of the upper (out to tap) and lower (tap to vss) legs, and one unit's w and l in um."""
    if "chatrim_divider" not in circuits:
        raise BenchError("chatrim_divider is not in the netlist")
    units = []
    for words in circuits["chatrim_divider"]["body"]:
        positional = [w.lower() for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if positional and positional[-1] == "rppd":
            units.append((positional[0], positional[1], spice_number(params["w"]) * 1e6,
                          spice_number(params["l"]) * 1e6))
    sizes = {(w, l) for _, _, w, l in units}
    if len(sizes) != 1:
        raise BenchError("the divider's units are not all of one size")

    used = set()

    def chain(start, stop):
        count, node = 0, start
        while node != stop:
            step = [i for i, u in enumerate(units) if i not in used and node in u[:2]]
            if len(step) != 1:
                raise BenchError(f"the divider has no single chain of units from {start} to {stop}")
            used.add(step[0])
            first, second = units[step[0]][:2]
            node = second if node == first else first
            count += 1
        return count

    width, length = sizes.pop()
    upper = chain("out", "tap")
    return upper, chain("tap", "vss"), width, length


# model parameters from the runs

def group_devices(devices):
    """Devices by their place in the core, found from their nets. Drain and source are
    read as a pair, since the fingers of a drawn device alternate."""
    def pick(kind, gate, touches=None):
        return [d for d in devices if d["kind"] == kind and d["gate"] == gate and d["drain"] != d["source"]
                and (touches is None or touches in (d["drain"], d["source"]))]

    groups = {
        "pair": pick("pmos", "inp") + pick("pmos", "inm"),
        "fold": pick("pmos", "vbpf"),
        "mirror": pick("nmos", "cxa", touches="vss"),
    }
    other = {
        "input": pick("pmos", "inp"),
        "tail": pick("pmos", "vbpc", touches="tail"),
        "load": pick("pmos", "vbpl", touches="out"),
        "driver": pick("nmos", "n1", touches="out"),
        "buffer": pick("nmos", "a", touches="n1"),
    }
    for name, members in list(groups.items()) + list(other.items()):
        if not members:
            raise BenchError(f"no devices found for the {name}")
    return groups, other


def as_model_devices(members, values):
    return [model.Device(d["kind"], d["width_um"], d["length_um"], values[d["index"]]["gm"],
                         values[d["index"]]["ids"]) for d in members]


def command_arguments(argv, description):
    """Run folder, header, netlist (absolute paths), corner and supply of a command bench, from
    signoff's environment or the command line."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    args = parser.parse_args(argv)
    for name in ("folder", "header", "netlist", "corner"):
        if not getattr(args, name):
            raise BenchError(f"no {name} (SIGNOFF_{name.upper()} or --{name})")
        if name != "corner":
            setattr(args, name, os.path.abspath(getattr(args, name)))
    if not args.vdd > 0:
        raise BenchError("no supply voltage (SIGNOFF_VDD or --vdd)")
    return args


def main(argv=None):
    try:
        args = command_arguments(argv, __doc__)
        # the card's figures are printed ahead of the view's check, so that a stale card can be made again
        figures, view = run(args.folder, args.header, args.netlist, args.vdd, args.corner)
        emit_all(figures)
        emit_all(view())
    except (BenchError, model.ModelError, measure.MeasureError, vamodel.ViewError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


def emit_all(figures):
    for name, value, digits in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}g}")


def run(folder, header, netlist, vdd, corner):
    prepare(folder)
    circuits = read_subcircuits([netlist])
    devices = flatten(circuits, "chatrim_core")
    for index, device in enumerate(devices):
        device["index"] = index
    groups, other = group_devices(devices)
    atoms = [d for d in flatten(circuits, "chatrim_trimdac") if d["gate"] == "vbpd"]
    if not atoms:
        raise BenchError("no current sources found in the trim DAC")
    probes = probe_lines(devices, "device", "xdut.xcore") + "\n" + probe_lines(atoms, "dac", "xdut.xtrimdac")
    with open(os.path.join(ROOT, "model", "blocks.sp")) as handle:
        blocks = handle.read().replace("* probes", probes)

    # block runs
    blocks_log = run_deck(folder, "blocks", blocks, header, netlist)
    names = [f"{prefix}_{i}_{v}" for prefix, group in (("device", devices), ("dac", atoms))
             for i in range(len(group)) for v in PROBE_VALUES] + ["carea"]
    found = measure.read_figures(blocks_log, names)
    values = [{v: found[f"device_{i}_{v}"] for v in PROBE_VALUES} for i in range(len(devices))]
    # every source of the DAC is made of equal atoms, the kit drawing one mismatch for each instance
    atom = atoms[0]
    atom_sigma = model.Device(atom["kind"], atom["width_um"] / atom["multiplier"], atom["length_um"],
                              found["dac_0_gm"], found["dac_0_ids"]).current_sigma()
    responses = {}
    for label in LEVELS:
        table = measure.read_table(os.path.join(folder, f"openloop_{label}"),
                                   ["frequency", "gain.re", "gain.im"])
        responses[label] = table
    run_deck(folder, "loop", open(os.path.join(ROOT, "benches", "loop.sp")).read(), header, netlist)
    voltage = measure.read_table(os.path.join(folder, "loop_v_125mv"), ["frequency", "vf.re", "vf.im", "vb.re", "vb.im"])
    current = measure.read_table(os.path.join(folder, "loop_i_125mv"), ["frequency", "if.re", "if.im", "ib.re", "ib.im"])
    if not np.allclose(voltage["frequency"], responses["125mv"]["frequency"]):
        raise BenchError("the loop and open-loop runs have different frequencies")
    loop_gain = measure.tian_loop_gain(
        (measure.complex_column(voltage, "vf"), measure.complex_column(voltage, "vb")),
        (measure.complex_column(current, "if"), measure.complex_column(current, "ib")))
    run_deck(folder, "noise", open(os.path.join(ROOT, "benches", "noise.sp")).read(), header, netlist)
    noise = measure.read_table(os.path.join(folder, "noise"), ["frequency", "inoise_spectrum"])
    pretrim_log = run_deck(folder, "pretrim", read(ROOT, "benches", "pretrim.sp"), header, netlist)
    codes = {name: value * 1e-3 for name, value in measure.read_figures(pretrim_log, PRETRIM_FIGURES).items()}

    # the transistors' own step
    run_deck(folder, "step", read(ROOT, "benches", "step.sp"), header, netlist)
    transistor_settle = step_settle(folder)
    figures = figures_of(groups, other, values, responses, loop_gain, noise, codes, circuits,
                         found["carea"], atom_sigma, transistor_settle)

    # what the view's card takes from the transistors, beyond the fits
    supply = measure.read_figures(blocks_log, ["vbias", "supply"])
    legs = measure.read_figures(run_deck(folder, "divider", read(ROOT, "model", "divider.sp"), header, netlist),
                                ["divider_upper", "divider_lower"])
    rails = measure.read_figures(run_deck(folder, "rails", read(ROOT, "model", "rails.sp"), header, netlist),
                                 ["rail_low", "rail_high"])
    if rails["rail_low"] >= rails["rail_high"]:
        raise BenchError("the positive full-scale code drives out high in trim mode, against the view's sign")
    detector = measure.read_figures(pretrim_log, ["detector_threshold"])["detector_threshold"]
    run_deck(folder, "fullstep", read(ROOT, "benches", "fullstep.sp"), header, netlist)
    transistors = {
        "loop": (responses["125mv"]["frequency"], loop_gain),
        "settle": transistor_settle,
        "slopes": edge_slopes(folder),
        "noise": measure.log_interp(noise["frequency"], noise["inoise_spectrum"], NOISE_AT),
    }
    if corner == TYPICAL:
        run_deck(folder, "pd_current", read(ROOT, "benches", "pd_current.sp"), header, netlist)
        run_deck(folder, "wake", read(ROOT, "benches", "wake.sp"), header, netlist)
        transistors["pd_current"], transistors["wake"] = power_down(folder)
    run_deck(folder, "loop_pins", read(ROOT, "views", "loop_pins.sp"), header, netlist)
    figures += card_figures(responses["125mv"], loop_gain, pins_response(folder), legs, rails, supply, codes,
                            detector, noise, transistors["slopes"])

    # the committed card beside the transistors
    return figures, lambda: view_figures(folder, header, corner, transistors)


def read(*parts):
    with open(os.path.join(*parts)) as handle:
        return handle.read()


def step_settle(folder):
    """0.1 % settling of the step bench's output, worst of its two edges."""
    table = measure.read_table(os.path.join(folder, "step"), ["time", "v(out)"])
    ends = STEP_EDGES[1:] + (STEP_STOP,)
    return max(measure.settling_time(table["time"], table["v(out)"], edge, end, STEP * model.SETTLE_BAND)
               for edge, end in zip(STEP_EDGES, ends))


def pins_response(folder):
    """Frequencies, out over inp, and inp over the source, from the pins' closed-loop run."""
    table = measure.read_table(os.path.join(folder, "loop_pins"),
                               ["frequency", "closed.re", "closed.im", "source.re", "source.im"])
    return table["frequency"], measure.complex_column(table, "closed"), measure.complex_column(table, "source")


def edge_slopes(folder):
    """Rising and falling slopes of the full-scale step, 20 to 80 % of each edge, in V/s."""
    table = measure.read_table(os.path.join(folder, "fullstep"), ["time", "v(out)"])
    rise = measure.edge_slope(table["time"], table["v(out)"], FULL_STEP_EDGES[0], FULL_STEP_EDGES[1])
    fall = -measure.edge_slope(table["time"], table["v(out)"], FULL_STEP_EDGES[1], FULL_STEP_STOP)
    if rise <= 0 or fall <= 0:
        raise BenchError("the full-scale step's edges run the wrong way")
    return rise, fall


def power_down(folder):
    """Supply current in power-down (A) and the wake time (s), as their benches read them."""
    table = measure.read_table(os.path.join(folder, "pd_current"), ["time", "supply", "v(vdd)", "v(pd)"])
    current = measure.pd_supply_current(table["time"], table["supply"], table["v(vdd)"], table["v(pd)"], *PD_WINDOW)
    return current, wake_time(folder)


def wake_time(folder):
    """Wake time (s) of the wake bench's run, worst of its two inputs."""
    times = []
    for run in WAKE_RUNS:
        table = measure.read_table(os.path.join(folder, f"wake_{run}"), ["time", "v(out)", "v(pd)", "v(vdd)"])
        times.append(measure.wake_time(table["time"], table["v(out)"], table["v(pd)"], table["v(vdd)"],
                                       WAKE_FRACTION))
    return max(times)


def card_figures(middle, loop_gain, pins, legs, rails, supply, codes, detector, noise, slopes):
    """What views/make_cards.py writes into the corner's card, printed with six digits."""
    freq = middle["frequency"]
    gain = measure.complex_column(middle, "gain")
    loop, _, _ = open_loop_fit(middle)
    pm, crossover = measure.phase_margin(freq, loop_gain)
    upper, lower = legs["divider_upper"], legs["divider_lower"]
    pins_freq, closed, into = pins
    if not np.allclose(pins_freq, freq):
        raise BenchError("the pins' run and the open-loop run have different frequencies")
    fitted = loop(2j * math.pi * freq)
    network, misfit = vamodel.fit_network(freq, fitted, closed, into, loop_gain, upper, lower,
                                          NETWORK_SPAN * crossover)
    params = dict(network, rtop=upper, rbot=lower)
    card_pm, card_crossover = measure.phase_margin(freq, vamodel.network(freq, fitted, params)[2])
    offset, range_pos, range_neg, _ = measure.pretrim(*(codes[name] for name in PRETRIM_FIGURES))
    white, corner = model.fit_noise(noise["frequency"], noise["inoise_spectrum"])
    hz = lambda value: value / 2 / math.pi
    return [
        ("card_a0", loop.a0, 6),
        ("card_p1_hz", hz(loop.p1), 6),
        ("card_pm_hz", hz(loop.pm), 6),
        ("card_zm_hz", hz(loop.zm), 6),
        ("card_pf_hz", hz(loop.pf), 6),
        ("card_zf_hz", hz(loop.zf), 6),
        ("card_wn_hz", hz(loop.wn), 6),
        ("card_zeta", loop.zeta, 6),
        ("card_zr_hz", hz(loop.zr), 6),
        ("card_rtop_ohm", upper, 6),
        ("card_rbot_ohm", lower, 6),
        ("card_cf_ff", network["cf"] * 1e15, 6),
        ("card_rswitch_ohm", network["rswitch"], 6),
        ("card_cinm_ff", network["cinm"] * 1e15, 6),
        ("card_cdiff_ff", network["cdiff"] * 1e15, 6),
        ("card_cin_ff", network["cin"] * 1e15, 6),
        ("card_network_misfit_pct", misfit * 100, 3),
        ("card_crossover_mhz", card_crossover / 1e6, 6),
        ("card_pm_deg", card_pm, 6),
        ("transistor_crossover_mhz", crossover / 1e6, 6),
        ("transistor_pm_deg", pm, 6),
        ("card_slope_rise_v_us", slopes[0] * 1e-6, 6),
        ("card_slope_fall_v_us", slopes[1] * 1e-6, 6),
        ("card_rail_low_v", rails["rail_low"], 6),
        ("card_rail_high_v", rails["rail_high"], 6),
        ("card_offset_mv", offset * 1e3, 6),
        ("card_lsb_mv", (range_pos - range_neg) / 63 * 1e3, 6),
        ("card_detector_v", detector, 6),
        ("card_supply_ua", supply["supply"] * 1e6, 6),
        ("card_vbias_v", supply["vbias"], 6),
        ("card_noise_white_nv", white * 1e9, 6),
        ("card_noise_corner_khz", corner / 1e3, 6),
    ]


def view_figures(folder, header, corner, transistors):
    """The committed card of this corner run through the transistors' benches, reading only the pins."""
    card = vamodel.card_path(corner)
    name, params = vamodel.read_card(card)
    if name != vamodel.model_name(corner):
        raise BenchError(f"{card}: the card is named {name}, not {vamodel.model_name(corner)}")
    vamodel.compiled()
    views = os.path.join(folder, "view")
    prepare(views)

    def run_view(deck, *parts):
        return run_deck(views, deck, vamodel.model_deck(read(ROOT, *parts), name), header, card)

    run_view("loop_pins", "views", "loop_pins.sp")
    freq, closed, _ = pins_response(views)
    card_closed, _, card_loop = vamodel.network(freq, vamodel.open_loop(freq, params), params)
    view_pm, view_crossover = measure.phase_margin(freq, card_loop)
    pm, crossover = measure.phase_margin(*transistors["loop"])
    band = freq <= NETWORK_SPAN * crossover
    pins_misfit = float(np.max(np.abs(closed[band] / card_closed[band] - 1)))
    run_view("step", "benches", "step.sp")
    view_settle = step_settle(views)
    run_view("fullstep", "benches", "fullstep.sp")
    view_slopes = edge_slopes(views)
    slope_errors = [vamodel.error_pct(v, t) for v, t in zip(view_slopes, transistors["slopes"])]
    figures = [
        ("vamodel_crossover_mhz", view_crossover / 1e6, 4),
        ("vamodel_crossover_error_pct", vamodel.error_pct(view_crossover, crossover), 3),
        ("vamodel_pm_deg", view_pm, 4),
        ("vamodel_pm_error_deg", abs(view_pm - pm), 3),
        ("vamodel_pins_misfit_pct", pins_misfit * 100, 3),
        ("vamodel_settle_ns", view_settle * 1e9, 4),
        ("vamodel_settle_error_pct", vamodel.error_pct(view_settle, transistors["settle"]), 3),
        ("vamodel_slope_rise_v_us", view_slopes[0] * 1e-6, 4),
        ("vamodel_slope_fall_v_us", view_slopes[1] * 1e-6, 4),
        ("transistor_slope_rise_v_us", transistors["slopes"][0] * 1e-6, 4),
        ("transistor_slope_fall_v_us", transistors["slopes"][1] * 1e-6, 4),
        ("vamodel_slope_error_pct", max(slope_errors), 3),
    ]
    if corner != TYPICAL:
        return figures

    run_view("noise", "benches", "noise.sp")
    noise = measure.read_table(os.path.join(views, "noise"), ["frequency", "inoise_spectrum"])
    view_noise = measure.log_interp(noise["frequency"], noise["inoise_spectrum"], NOISE_AT)
    run_view("pd_current", "benches", "pd_current.sp")
    run_view("wake", "benches", "wake.sp")
    view_current, view_wake = power_down(views)
    pd_errors = [vamodel.error_pct(view_current, transistors["pd_current"]),
                 vamodel.error_pct(view_wake, transistors["wake"])]
    return figures + [
        ("vamodel_noise_nv", view_noise * 1e9, 4),
        ("transistor_noise_nv", transistors["noise"] * 1e9, 4),
        ("vamodel_noise_error_pct", vamodel.error_pct(view_noise, transistors["noise"]), 3),
        ("vamodel_pd_current_ua", view_current * 1e6, 4),
        ("transistor_pd_current_ua", transistors["pd_current"] * 1e6, 4),
        ("vamodel_wake_us", view_wake * 1e6, 4),
        ("transistor_wake_us", transistors["wake"] * 1e6, 4),
        ("vamodel_pd_error_pct", max(pd_errors), 3),
    ]


def fit_figures(fit, prefix, dc_name):
    """Printed parameters of an open loop or a loop gain fitted in the open loop's form."""
    mhz = lambda value: value / 2 / math.pi / 1e6
    return [
        (dc_name, 20 * math.log10(fit.a0), 4),
        (prefix + "p1_khz", fit.p1 / 2 / math.pi / 1e3, 4),
        (prefix + "mirror_pole_mhz", mhz(fit.pm), 4),
        (prefix + "mirror_zero_mhz", mhz(fit.zm), 4),
        (prefix + "far_pole_mhz", mhz(fit.pf), 4),
        (prefix + "far_zero_mhz", mhz(fit.zf), 4),
        (prefix + "pair_mhz", mhz(fit.wn), 4),
        (prefix + "pair_zeta", fit.zeta, 3),
        (prefix + "rhp_zero_mhz", mhz(fit.zr), 4),
    ]


def open_loop_fit(table):
    """The open loop fitted to a run up to FIT_SPAN times the run's own unity crossing, with the
    fit's UGF and the run's (Hz). The run's crossing is the one the openloop bench reads."""
    freq = table["frequency"]
    gain = measure.complex_column(table, "gain")
    _, unity = measure.openloop(freq, gain)
    band = freq <= FIT_SPAN * unity
    loop = model.fit_open_loop(freq[band], gain[band])
    return loop, model.unity_gain_hz(loop), unity


def figures_of(groups, other, values, responses, loop_gain, noise, codes, circuits, carea, atom_sigma,
               transistor_settle):
    middle = responses["125mv"]
    freq = middle["frequency"]
    gain = measure.complex_column(middle, "gain")
    loop, model_ugf, unity = open_loop_fit(middle)
    beta = float(np.real(loop_gain[0] / gain[0]))
    gains = {LEVELS[label]: float(np.real(measure.complex_column(table, "gain")[0]))
             for label, table in responses.items()}

    current = lambda name: sum(abs(values[d["index"]]["ids"]) for d in other[name])
    gm = lambda name: sum(values[d["index"]]["gm"] for d in other[name])
    gm_input = gm("input")
    cc = carea * capacitor_area_um2(circuits, "chatrim_core", "out", "cxb")
    c_out = carea * LOAD_AREA_UM2
    slew = model.slew_rate(current("tail"), sum(abs(values[d["index"]]["ids"]) for d in groups["fold"]) / 2,
                           current("load"), cc, c_out)

    band = freq <= FIT_SPAN * unity
    loop_gain_fit = model.fit_open_loop(freq[band], loop_gain[band])
    pm, crossover = model.phase_margin_deg(loop_gain_fit)
    settle = model.model_settle_ns(loop_gain_fit, STEP, slew)
    slowest = min(abs(pole.real) for pole in np.roots(model.closed_loop(loop_gain_fit)[1]))
    white, corner = model.fit_noise(noise["frequency"], noise["inoise_spectrum"])
    noise_1mhz = float(model.noise_density([1e6], white, corner)[0])

    sigma, terms = model.offset_sigma({name: as_model_devices(members, values) for name, members in groups.items()},
                                      gm_input)
    offset, range_pos, range_neg, _ = measure.pretrim(*(codes[name] for name in PRETRIM_FIGURES))
    lsb = (range_pos - range_neg) / 63
    half = (codes["offset_zero_positive"] - codes["offset_zero_negative"]) / 2
    offsets, residue, code, full = model.posttrim_draw(DRAW_COUNT, DRAW_SEED, offset, sigma, lsb,
                                                        atom_sigma, atom_sigma)

    divider_sigma = model.divider_ratio_sigma(*divider_legs(circuits))
    generator = np.random.default_rng(DRAW_SEED + 1)
    betas = beta * (1 + generator.normal(0, divider_sigma, len(residue)))
    levels = sorted(LEVELS.values())
    worst_error = np.max(np.abs(model.output_error(levels, gains, betas, residue, TRIM_LEVEL)), axis=0)
    nominal_residue = model.trim_residue_ideal(offset, lsb)
    nominal_error = np.max(np.abs(model.output_error(levels, gains, beta, nominal_residue, TRIM_LEVEL)))
    loop_error = max(1 / (beta * a) for a in gains.values())

    return [
        ("dc_gain_db", 20 * math.log10(min(gains.values())), 4),
    ] + fit_figures(loop, "", "a0_db") + [("beta0", beta, 4)] + fit_figures(loop_gain_fit, "loop_", "loop_t0_db") + [
        ("ugf_mhz", model_ugf / 1e6, 4),
        ("transistor_ugf_mhz", unity / 1e6, 4),
        ("ugf_error_pct", model.error_pct(model_ugf, unity), 3),
        ("gbw_gm_cc_mhz", gm_input / cc / 2 / math.pi / 1e6, 4),
        ("phase_margin_deg", pm, 4),
        ("closed_loop_pole_mhz", slowest / 2 / math.pi / 1e6, 4),
        ("crossover_mhz", crossover / 1e6, 4),
        ("tail_ua", current("tail") * 1e6, 4),
        ("fold_ua", sum(abs(values[d["index"]]["ids"]) for d in groups["fold"]) / 2 * 1e6, 4),
        ("load_ua", current("load") * 1e6, 4),
        ("slew_v_us", slew * 1e-6, 4),
        ("settle_ns", settle, 4),
        ("transistor_settle_ns", transistor_settle * 1e9, 4),
        ("settle_error_pct", model.error_pct(settle * 1e-9, transistor_settle), 3),
        ("noise_white_nv", white * 1e9, 4),
        ("noise_corner_khz", corner / 1e3, 4),
        ("noise_nv", noise_1mhz * 1e9, 4),
        ("offset_sigma_mv", sigma * 1e3, 4),
        ("offset_pair_mv", terms["pair"] * 1e3, 3),
        ("offset_fold_mv", terms["fold"] * 1e3, 3),
        ("offset_mirror_mv", terms["mirror"] * 1e3, 3),
        ("systematic_mv", offset * 1e3, 4),
        ("lsb_mv", lsb * 1e3, 4),
        ("half_lsb_mv", half * 1e3, 4),
        ("dac_atom_sigma_pct", atom_sigma * 100, 3),
        ("posttrim_sigma_mv", float(np.std(residue)) * 1e3, 4),
        ("posttrim_max_mv", float(np.max(np.abs(residue))) * 1e3, 4),
        ("posttrim_yield_pct", float(np.mean(np.abs(residue) <= OFFSET_LIMIT)) * 100, 5),
        ("out_of_range_pct", float(np.mean(full)) * 100, 3),
        ("gain_error_loop_pct", loop_error * 100, 3),
        ("divider_sigma_pct", divider_sigma * 100, 3),
        ("error_mv", nominal_error * 1e3, 4),
        ("error_p99_mv", float(np.percentile(worst_error, 99)) * 1e3, 4),
        ("error_yield_pct", float(np.mean(worst_error <= 6e-3)) * 100, 5),
    ]


if __name__ == "__main__":
    sys.exit(main())
