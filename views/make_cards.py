#!/usr/bin/env python3
"""Model cards of chatrim_va, one a corner, from the model bench's fits in a signoff run.

A corner whose fitted loop misses the transistors' crossover or phase margin by more than the
check allows is refused, and no card is written for it. The two slew rates and the wake time
constant are then set by running the view on plain decks until its slopes and wake time meet
the transistors'.
"""

import argparse
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "views")]

import measure  # noqa: E402
import vamodel  # noqa: E402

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

SLOPE_DECK = """chatrim_va full-scale step for the slew calibration
.include {card}
vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 pwl(0 0.05 0.2u 0.05 0.201u 0.2 0.7u 0.2 0.701u 0.05)
rsrc src inp 1k
cload out 0 2p
ndut vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det {model}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1n 1.2u 0 0.2n
wrdata fullstep v(out)
.endc
.end
"""

WAKE_DECK = """chatrim_va wake-up for the calibration of its time constant
.include {card}
.param vin=0.05
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
rref vdd ibias {rref}
vsrc src 0 {{vin}}
rsrc src inp 1k
cload out 0 2p
ndut vdd 0 ibias pd inp out 0 0 0 0 0 0 0 det {model}
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach level 50mv 200mv
  alterparam vin=$level
  reset
  tran 1n 22u 0 5n
  wrdata wake_$level v(out) v(pd) v(vdd)
end
.endc
.end
"""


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


def refusal(figures):
    """Why a corner's fit may not become a card, or None."""
    crossover = vamodel.error_pct(figures["card_crossover_mhz"], figures["transistor_crossover_mhz"])
    margin = abs(figures["card_pm_deg"] - figures["transistor_pm_deg"])
    ugf = vamodel.error_pct(figures["ugf_mhz"], figures["transistor_ugf_mhz"])
    reasons = []
    if not crossover <= vamodel.CROSSOVER_PCT:
        reasons.append(f"crossover {figures['card_crossover_mhz']:.4g} MHz against "
                       f"{figures['transistor_crossover_mhz']:.4g} ({crossover:.3g} %)")
    if not margin <= vamodel.PM_DEG:
        reasons.append(f"phase margin {figures['card_pm_deg']:.4g} deg against {figures['transistor_pm_deg']:.4g}")
    if not ugf <= vamodel.CROSSOVER_PCT:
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


def simulate(folder, name, text):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        status = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                 env=dict(os.environ, OMP_NUM_THREADS="1"))
    if status != 0:
        raise CardError(f"ngspice failed on {deck}")


def view_slopes(folder, card, model, vdd):
    simulate(folder, "fullstep", SLOPE_DECK.format(card=card, model=model, vdd=vdd, osdi=vamodel.OSDI))
    table = measure.read_table(os.path.join(folder, "fullstep"), ["time", "v(out)"])
    rise = measure.edge_slope(table["time"], table["v(out)"], 0.2e-6, 0.7e-6)
    fall = -measure.edge_slope(table["time"], table["v(out)"], 0.7e-6, 1.2e-6)
    return rise, fall


def view_wake(folder, card, model, vdd, vbias):
    rref = (vdd - vbias) / REFERENCE
    simulate(folder, "wake", WAKE_DECK.format(card=card, model=model, vdd=vdd, rref=rref, osdi=vamodel.OSDI))
    times = []
    for run in ("50mv", "200mv"):
        table = measure.read_table(os.path.join(folder, f"wake_{run}"), ["time", "v(out)", "v(pd)", "v(vdd)"])
        times.append(measure.wake_time(table["time"], table["v(out)"], table["v(pd)"], table["v(vdd)"],
                                       WAKE_FRACTION))
    return max(times)


def calibrate(folder, corner, params, vdd, slopes, wake):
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
        rise, fall = view_slopes(folder, card, model, vdd)
        reached = [rise, fall, view_wake(folder, card, model, vdd, params["vbias"])]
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


def corner_vdd(header):
    """The supply of a corner, from its run header's .param vdd line."""
    with open(header) as handle:
        for line in handle:
            words = line.replace("=", " ").split()
            if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
                return float(words[2])
    raise CardError(f"{header}: no .param vdd")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff", "chatrim"),
                        help="a signoff folder whose spec/ holds the model, pd_current and wake benches")
    parser.add_argument("--run", required=True, help="the run that made the figures, named in each card")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default=vamodel.CARDS)
    args = parser.parse_args(argv)
    spec = os.path.join(args.runs, "spec")
    work = os.path.join(ROOT, "build", "views", "cards")
    refused = []
    try:
        if not os.path.isfile(vamodel.OSDI):
            raise CardError(f"{vamodel.OSDI}: missing, make views compiles it")
        for corner in args.corners.split(","):
            folder = os.path.join(spec, "model", corner)
            figures = read_log(os.path.join(folder, "command.log"))
            reason = refusal(figures)
            if reason:
                refused.append(f"{corner}: {reason}")
                continue
            pd_current = read_one(os.path.join(spec, "pd_current", corner, "post.log"), "pd_current_ua")
            wake = read_one(os.path.join(spec, "wake", corner, "post.log"), "wake_us")
            vdd = corner_vdd(os.path.join(folder, "header.spice"))
            params = parameters(figures, pd_current, wake)
            slopes = (figures["card_slope_rise_v_us"] * 1e6, figures["card_slope_fall_v_us"] * 1e6)
            scratch = os.path.join(work, corner)
            os.makedirs(scratch, exist_ok=True)
            params, reached = calibrate(scratch, corner, params, vdd, slopes, wake * 1e-6)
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
    except (CardError, vamodel.ViewError, measure.MeasureError) as error:
        print(f"make_cards: {error}", file=sys.stderr)
        return 1
    for line in refused:
        print(f"make_cards: refused {line}", file=sys.stderr)
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
