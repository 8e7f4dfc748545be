"""The Verilog-A view beside the transistors: its decks, its cards and the figures compared."""

import math
import os
import re

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "views", "chatrim_va.osdi")
CARDS = os.path.join(ROOT, "views", "cards")
MODULE = "chatrim_va"
CELL = "chatrim"

CHATRIM_INCLUDE = re.compile(r"^\.include\s+\$ROOT/spice/chatrim(_amp)?\.spice\s*$", re.IGNORECASE)


class ViewError(Exception):
    pass


def compiled():
    """The view's OSDI object, which make views compiles."""
    if not os.path.isfile(OSDI):
        raise ViewError(f"{OSDI}: missing, make views compiles it")
    return OSDI


# cards

def card_path(corner):
    return os.path.join(CARDS, f"{MODULE}_{corner}.mod")


def model_name(corner):
    return f"{MODULE}_{corner}"


def read_card(path):
    """Model name and parameters of a card: one .model line of the module, with + continuations."""
    if not os.path.isfile(path):
        raise ViewError(f"{path}: missing")
    words = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not words:
                    raise ViewError(f"{path}: a continuation line before the .model line")
                words += line[1:].split()
            elif line.lower().startswith(".model"):
                if words:
                    raise ViewError(f"{path}: more than one .model line")
                words = line.split()
            else:
                raise ViewError(f"{path}: unexpected line: {line}")
    if len(words) < 3 or words[2].lower() != MODULE:
        raise ViewError(f"{path}: no .model line of {MODULE}")
    params = {}
    for word in words[3:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise ViewError(f"{path}: not a parameter: {word}")
        try:
            params[name.lower()] = float(value)
        except ValueError:
            raise ViewError(f"{path}: {name} is not a number") from None
        if not math.isfinite(params[name.lower()]):
            raise ViewError(f"{path}: {name} is not finite")
    return words[1], params


def card_text(name, params, comments):
    lines = [f"* {line}" for line in comments] + [f".model {name} {MODULE}"]
    row = []
    for key, value in params.items():
        row.append(f"{key}={value:.6g}")
        if len(row) == 6:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    return "\n".join(lines) + "\n"


def card_with(path, target, **values):
    """A copy of a card with some parameters set, for one run."""
    name, params = read_card(path)
    for key, value in values.items():
        if key not in params:
            raise ViewError(f"{path}: no parameter {key}")
        params[key] = value
    with open(target, "w") as handle:
        handle.write(card_text(name, params, [f"copy of {os.path.basename(path)} for one run"]))
    return target


# decks

def model_deck(text, model, osdi=OSDI):
    """A transistor bench turned into the same bench on the view: chatrim's includes dropped, its
    instance made an OSDI instance of the model card, the OSDI object loaded before parsing, and
    every probe inside chatrim taken out of the vectors that the bench saves and writes, since
    ngspice stops on a node inside an OSDI instance. A probe that cannot be taken out fails."""
    kept, instances = [], []
    for line in text.splitlines():
        words = line.split()
        if CHATRIM_INCLUDE.match(line.strip()):
            continue
        if words and words[0].lower().startswith("x") and words[-1].lower() == CELL:
            if len(words) != 16 or any("=" in word for word in words[1:-1]):
                raise ViewError(f"chatrim instance without its 14 plain pins: {line}")
            instances.append(words[0].lower())
            line = " ".join(["n" + words[0][1:]] + words[1:-1] + [model])
        kept.append(line)
    if len(instances) != 1:
        raise ViewError(f"{len(instances)} chatrim instances in the deck, not one")
    controls = [index for index, line in enumerate(kept) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise ViewError(f"{len(controls)} .control blocks in the deck, not one")

    inside = instances[0] + "."
    result, removed = kept[:controls[0] + 1] + [f"pre_osdi {osdi}"], set()
    for line in kept[controls[0] + 1:]:
        words = line.split()
        command = words[0].lower() if words else ""
        if command == "let" and inside in line.lower():
            removed.add(words[1].lower())
            continue
        if command in ("save", "wrdata", "print"):
            rest = [word for word in words[1:] if inside not in word.lower() and word.lower() not in removed]
            if command == "save" and not rest:
                continue
            line = " ".join([words[0]] + rest)
        result.append(line)
    for line in result:
        names = set(re.findall(r"[\w.]+", line.lower()))
        if inside in line.lower() or names & removed:
            raise ViewError(f"a probe inside chatrim remains, which the view cannot answer: {line.strip()}")
    return "\n".join(result) + "\n"


# figures

def open_loop(freq, params):
    """The card's open loop a0 (1 + s/zm) (1 + s/zf) (1 - s/zr) / ((1 + s/p1) (1 + s/pm) (1 + s/pf) (pair))."""
    s = 1j * np.asarray(freq, dtype=float)
    p = params
    pair = 1 + 2 * p["zeta"] * s / p["wn"] + (s / p["wn"]) ** 2
    return (p["a0"] * (1 + s / p["zm"]) * (1 + s / p["zf"]) * (1 - s / p["zr"])
            / ((1 + s / p["p1"]) * (1 + s / p["pm"]) * (1 + s / p["pf"]) * pair))


def network(freq, gain, params, source=1e3):
    """Closed-loop gain out/inp, inp over the source, and the loop gain (return ratio of the open
    loop) of an open loop gain driving the module's network, from its node equations.

    Nodes tap, gate, inp and out: rtop with cf across it from out to tap, rbot from tap to vss,
    rswitch from tap to the pair's gate, cinm from the gate to vss, cdiff from inp to the gate,
    cin from inp to vss and the source resistance into inp; out = gain (inp - gate).
    """
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    p = params
    upper = 1 / p["rtop"] + s * p["cf"]
    lower = 1 / p["rbot"] + 0 * s
    switch = 1 / p["rswitch"] + 0 * s
    across = s * p["cdiff"]
    drive = 1 / source + 0 * s
    matrix = np.zeros((len(s), 4, 4), dtype=complex)
    matrix[:, 0] = np.array([upper + lower + switch, -switch, 0 * s, -upper]).T
    matrix[:, 1] = np.array([-switch, switch + s * p["cinm"] + across, -across, 0 * s]).T
    matrix[:, 2] = np.array([0 * s, -across, drive + s * p["cin"] + across, 0 * s]).T
    matrix[:, 3] = np.array([0 * s, gain, -gain, 1 + 0 * s]).T
    nodes = np.linalg.solve(matrix, np.array([0 * s, 0 * s, drive, 0 * s]).T[..., None])[..., 0]
    closed = nodes[:, 3] / nodes[:, 2]
    into = nodes[:, 2]
    # out driven by a test source, the input source at zero
    returned = np.linalg.solve(matrix[:, :3, :3], -matrix[:, :3, 3][..., None])[..., 0]
    loop = -gain * (returned[:, 2] - returned[:, 1])
    return closed, into, loop


FITTED = ("cf", "rswitch", "cinm", "cdiff", "cin")
START = {"cf": 1e-12, "rswitch": 130.0, "cinm": 2e-12, "cdiff": 1e-12, "cin": 1e-12}
# weights of the closed loop, the loop gain and the input in the fit, and the pull of rswitch
# toward the mission switch's on-resistance, which keeps the fit from trading it against cinm
WEIGHTS = {"closed": 10.0, "loop": 1.0, "input": 1.0, "switch": 0.1}
SWITCH_OHM = 130.0


def fit_network(freq, gain, closed, into, loop, upper, lower, span, iterations=200):
    """cf, rswitch, cinm, cdiff and cin that give a fitted open loop the transistors' closed loop,
    input and loop gain between 100 kHz and span (Hz): Levenberg-Marquardt on the logarithms,
    on relative complex errors. Returns the parameters and the rms of the unweighted errors."""
    freq = np.asarray(freq, dtype=float)
    band = (freq >= 1e5) & (freq <= span)
    if band.sum() < 2 * len(FITTED):
        raise ViewError("too few points for the network's fit")
    targets = [np.asarray(values)[band] for values in (closed, into, loop)]
    if not all(np.all(np.isfinite(values)) and np.all(values != 0) for values in targets):
        raise ViewError("the transistors' responses are not usable for the network's fit")
    if not (upper > 0 and lower > 0):
        raise ViewError("the divider's legs are not positive")
    freq, gain = freq[band], np.asarray(gain)[band]
    weights = [WEIGHTS["closed"], WEIGHTS["input"], WEIGHTS["loop"]]

    def residue(logs):
        params = dict(zip(FITTED, np.exp(logs)), rtop=upper, rbot=lower)
        errors = [weight * (model - target) / np.abs(target)
                  for weight, model, target in zip(weights, network(freq, gain, params), targets)]
        error = np.concatenate(errors)
        pull = WEIGHTS["switch"] * math.log(params["rswitch"] / SWITCH_OHM)
        return np.concatenate([error.real, error.imag, [pull]])

    logs = np.log([START[name] for name in FITTED])
    damping = 1e-3
    for _ in range(iterations):
        error = residue(logs)
        jacobian = np.array([(residue(logs + step) - error) / 1e-6 for step in np.eye(len(FITTED)) * 1e-6]).T
        normal = jacobian.T @ jacobian
        while damping < 1e9:
            step = np.linalg.lstsq(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error, rcond=None)[0]
            if np.sum(residue(logs + step) ** 2) < np.sum(error**2):
                logs, damping = logs + step, max(damping / 3, 1e-9)
                break
            damping *= 4
        if damping >= 1e9 or np.max(np.abs(step)) < 1e-9:
            break
    fitted = dict(zip(FITTED, np.exp(logs)))
    params = dict(fitted, rtop=upper, rbot=lower)
    error = np.concatenate([(model - target) / np.abs(target)
                            for model, target in zip(network(freq, gain, params), targets)])
    return fitted, float(np.sqrt(np.mean(np.abs(error) ** 2)))


def error_pct(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise ViewError(f"no error of {value} against {reference}")
    return abs(value - reference) / abs(reference) * 100
