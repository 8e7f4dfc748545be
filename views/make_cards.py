#!/usr/bin/env python3
"""Model cards of chatrim_va, one a corner, from the model bench's fits in a signoff run.

A corner whose fitted loop misses the transistors' crossover, phase margin or UGF by more than the
rows of signoff/chatrim.toml allow is refused, and no card is written for it. The two slew rates and
the wake time constant are then set by running the view through the full-step and wake benches, on
the corner's header, until its slopes and wake time meet the transistors'.
"""

import argparse
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "model"), os.path.join(ROOT, "views")]

import measure  # noqa: E402
import model_bench  # noqa: E402
import vamodel  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "chatrim.toml")
# the rows whose bounds a card's fit must meet: crossover, phase margin, UGF
TOLERANCES = ("vamodel_crossover_error", "vamodel_pm_error", "model_ugf_error")

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
CARD_FIGURES = [
    "card_a0", "card_p1_hz", "card_pm_hz", "card_zm_hz", "card_pf_hz", "card_zf_hz", "card_wn_hz", "card_zeta",
    "card_zr_hz", "card_rtop_ohm", "card_rbot_ohm", "card_cf_ff", "card_rswitch_ohm", "card_cinm_ff", "card_cdiff_ff",
    "card_cin_ff", "card_crossover_mhz", "card_pm_deg", "card_slope_rise_v_us", "card_slope_fall_v_us",
    "card_rail_low_v", "card_rail_high_v", "card_offset_mv", "card_lsb_mv", "card_detector_v", "card_supply_ua",
    "card_vbias_v", "card_noise_white_nv", "card_noise_corner_khz", "ugf_mhz", "transistor_ugf_mhz",
    "transistor_crossover_mhz", "transistor_pm_deg",
]
REFERENCE = 10e-6
OUT_NULL = 0.5
ROUT = 1.0
RPD = 3e3
WDET = 2e-3
WLOGIC = 20e-3
WAKE_FRACTION = 1e-3
ROUNDS = 8
# calibration stops when the view's slopes and wake time lie this close to the transistors',
# and moves none of the three past LIMIT times its first guess
CLOSE = 0.01
LIMIT = 4

class CardError(Exception):
    pass


def read_log(path):
    try:
        return measure.read_figures(path, CARD_FIGURES)
    except measure.MeasureError as error:
        raise CardError(str(error)) from None


def read_one(path, name):
    try:
        return measure.read_figures(path, [name])[name]
    except measure.MeasureError as error:
        raise CardError(str(error)) from None


def tolerances(config=CONFIG):
    """The bounds of the crossover, phase margin and UGF rows, as the check applies them."""
    try:
        with open(config, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CardError(f"{config}: {error}") from None
    missing = [name for name in TOLERANCES if not isinstance(rows.get(name, {}).get("max"), (int, float))]
    if missing:
        raise CardError(f"{config}: no bound for {', '.join(missing)}")
    return [float(rows[name]["max"]) for name in TOLERANCES]


def refusal(figures, limits):
    """Why a corner's fit may not become a card, or None."""
    crossover_pct, margin_deg, ugf_pct = limits
    crossover = vamodel.error_pct(figures["card_crossover_mhz"], figures["transistor_crossover_mhz"])
    margin = abs(figures["card_pm_deg"] - figures["transistor_pm_deg"])
    ugf = vamodel.error_pct(figures["ugf_mhz"], figures["transistor_ugf_mhz"])
    reasons = []
    if not crossover <= crossover_pct:
        reasons.append(f"crossover {figures['card_crossover_mhz']:.4g} MHz against "
                       f"{figures['transistor_crossover_mhz']:.4g} ({crossover:.3g} %)")
    if not margin <= margin_deg:
        reasons.append(f"phase margin {figures['card_pm_deg']:.4g} deg against {figures['transistor_pm_deg']:.4g}")
    if not ugf <= ugf_pct:
        reasons.append(f"UGF {figures['ugf_mhz']:.4g} MHz against {figures['transistor_ugf_mhz']:.4g} ({ugf:.3g} %)")
    return "; ".join(reasons) or None


def parameters(figures, pd_current_ua, wake_us):
    """The card's parameters in the module's units, slews and wake at their first guesses."""
    return {
        "a0": figures["card_a0"],
        "p1": figures["card_p1_hz"],
        "pm": figures["card_pm_hz"],
        "zm": figures["card_zm_hz"],
        "pf": figures["card_pf_hz"],
        "zf": figures["card_zf_hz"],
        "wn": figures["card_wn_hz"],
        "zeta": figures["card_zeta"],
        "zr": figures["card_zr_hz"],
        "rtop": figures["card_rtop_ohm"],
        "rbot": figures["card_rbot_ohm"],
        "cf": figures["card_cf_ff"] * 1e-15,
        "rswitch": figures["card_rswitch_ohm"],
        "cinm": figures["card_cinm_ff"] * 1e-15,
        "cdiff": figures["card_cdiff_ff"] * 1e-15,
        "cin": figures["card_cin_ff"] * 1e-15,
        "sr_rise": figures["card_slope_rise_v_us"] * 1e6,
        "sr_fall": figures["card_slope_fall_v_us"] * 1e6,
        "out_low": figures["card_rail_low_v"],
        "out_high": figures["card_rail_high_v"],
        "out_null": OUT_NULL,
        "rout": ROUT,
        "offset": figures["card_offset_mv"] * 1e-3,
        "lsb": figures["card_lsb_mv"] * 1e-3,
        "vdet": figures["card_detector_v"],
        "wdet": WDET,
        "wlogic": WLOGIC,
        "idd": figures["card_supply_ua"] * 1e-6 - REFERENCE,
        "ipd": pd_current_ua * 1e-6,
        "iref_nom": REFERENCE,
        "vbias": figures["card_vbias_v"],
        "rpd": RPD,
        "tau_wake": wake_us * 1e-6 / math.log(1 / WAKE_FRACTION),
        "noise_white": figures["card_noise_white_nv"] * 1e-9,
        "noise_corner": figures["card_noise_corner_khz"] * 1e3,
    }


def view_run(folder, header, card, model, bench):
    """One of the transistors' benches run on the view."""
    deck = vamodel.model_deck(model_bench.read(ROOT, "benches", bench + ".sp"), model)
    model_bench.run_deck(folder, bench, deck, header, card)


def calibrate(folder, corner, params, header, slopes, wake):
    """Slews and wake time constant moved by secant steps until the view meets the transistors' figures."""
    model = vamodel.model_name(corner)
    card = os.path.join(folder, "card.mod")
    names = ["sr_rise", "sr_fall", "tau_wake"]
    targets = [slopes[0], slopes[1], wake]
    ceilings = [LIMIT * params[name] for name in names]
    history = []
    for _ in range(ROUNDS):
        with open(card, "w") as handle:
            handle.write(vamodel.card_text(model, params, ["calibration"]))
        view_run(folder, header, card, model, "fullstep")
        view_run(folder, header, card, model, "wake")
        reached = list(model_bench.edge_slopes(folder)) + [model_bench.wake_time(folder)]
        if all(abs(value / target - 1) <= CLOSE for value, target in zip(reached, targets)):
            return params, reached
        history.append(([params[name] for name in names], reached))
        for index, name in enumerate(names):
            value, result = history[-1][0][index], history[-1][1][index]
            if len(history) > 1 and history[-2][1][index] != result:
                before, earlier = history[-2][0][index], history[-2][1][index]
                step = (targets[index] - result) * (value - before) / (result - earlier)
            else:
                step = value * (targets[index] / result - 1)
            params[name] = min(max(value + step, value / 2), 2 * value, ceilings[index])
    raise CardError(f"{corner}: the slews and the wake time did not converge in {ROUNDS} rounds "
                    f"(view {reached[0]:.4g}, {reached[1]:.4g} V/s and {reached[2]:.4g} s against "
                    f"{targets[0]:.4g}, {targets[1]:.4g} V/s and {targets[2]:.4g} s)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff", "chatrim"),
                        help="a signoff folder whose spec/ holds the model, pd_current and wake benches")
    parser.add_argument("--run", required=True, help="the run that made the figures, named in each card")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default=vamodel.CARDS)
    args = parser.parse_args(argv)
    spec = os.path.join(os.path.abspath(args.runs), "spec")
    work = os.path.join(ROOT, "build", "views", "cards")
    refused = []
    try:
        vamodel.compiled()
        limits = tolerances()
        for corner in args.corners.split(","):
            folder = os.path.join(spec, "model", corner)
            figures = read_log(os.path.join(folder, "command.log"))
            reason = refusal(figures, limits)
            if reason:
                refused.append(f"{corner}: {reason}")
                continue
            pd_current = read_one(os.path.join(spec, "pd_current", corner, "post.log"), "pd_current_ua")
            wake = read_one(os.path.join(spec, "wake", corner, "post.log"), "wake_us")
            params = parameters(figures, pd_current, wake)
            slopes = (figures["card_slope_rise_v_us"] * 1e6, figures["card_slope_fall_v_us"] * 1e6)
            scratch = os.path.join(work, corner)
            model_bench.prepare(scratch)
            params, reached = calibrate(scratch, corner, params, os.path.join(folder, "header.spice"), slopes,
                                        wake * 1e-6)
            comments = [
                f"generated by views/make_cards.py from {args.run}, do not edit",
                f"corner {corner}: loop crossover {figures['card_crossover_mhz']:.4g} MHz and phase margin "
                f"{figures['card_pm_deg']:.4g} deg against the transistors' {figures['transistor_crossover_mhz']:.4g} "
                f"MHz and {figures['transistor_pm_deg']:.4g} deg",
                f"slews set so that the view's full-scale step rises at {reached[0] * 1e-6:.4g} and falls at "
                f"{reached[1] * 1e-6:.4g} V/us, and wakes in {reached[2] * 1e6:.4g} us",
            ]
            path = os.path.join(args.out, f"{vamodel.MODULE}_{corner}.mod")
            with open(path, "w") as handle:
                handle.write(vamodel.card_text(vamodel.model_name(corner), params, comments))
            print(f"{corner}: {path}")
    except (CardError, vamodel.ViewError, measure.MeasureError, model_bench.BenchError) as error:
        print(f"make_cards: {error}", file=sys.stderr)
        return 1
    for line in refused:
        print(f"make_cards: refused {line}", file=sys.stderr)
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
