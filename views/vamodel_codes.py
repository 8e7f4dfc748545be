#!/usr/bin/env python3
"""The Verilog-A view against the transistors: the whole function sequence on each, with the
trim logic in the loop, compared by the fused code, the output errors and the CPU time."""

import math
import os
import resource
import sys
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "model"), os.path.join(ROOT, "views"),
                os.path.join(ROOT, "production")]

import measure  # noqa: E402
import tester  # noqa: E402
import vamodel  # noqa: E402
from model_bench import PRETRIM_FIGURES, BenchError, command_arguments, emit_all, prepare, run_deck  # noqa: E402

PRETRIM = os.path.join(ROOT, "benches", "pretrim.sp")
FUNCTION = os.path.join(ROOT, "benches", "function.sp")
WHEN = 264.9e-6
POINTS = [(264.9e-6, 0.125), (279.9e-6, 0.05), (294.9e-6, 0.2)]
GAIN = 4.0
CODE_LIMIT = 1.0
ERROR_LIMIT_MV = 1.0


# codes and errors

def correction(code):
    """Mission correction of a signed code in LSB: the sign bit flips a magnitude that starts half an LSB out."""
    if not math.isfinite(code) or code != int(code) or abs(code) > 31:
        raise measure.MeasureError(f"{code} is not a code of the six-bit trim")
    return math.copysign(abs(code) + 0.5, code)


def code_distance(first, second):
    return abs(correction(first) - correction(second))


def output_errors(table, points):
    """out less four times the input level at each (time, level)."""
    return [measure.sample_at(table["time"], table["v(out)"], when) - GAIN * level for when, level in points]


def error_difference(model_errors, transistor_errors):
    if not model_errors or len(model_errors) != len(transistor_errors):
        raise measure.MeasureError("the two runs have no errors at the same levels")
    return max(abs(model - transistor) for model, transistor in zip(model_errors, transistor_errors))


def mismatched(distance, difference_mv):
    return 1 if distance > CODE_LIMIT or difference_mv > ERROR_LIMIT_MV else 0


def divider_legs(total, ratio):
    """Upper and lower legs of a divider of the given total resistance whose tap sits at ratio of out."""
    if not (total > 0 and 0 < ratio < 1):
        raise BenchError(f"no divider of {total} ohm with its tap at {ratio} of out")
    return total * (1 - ratio), total * ratio


# decks

def inline_logic(text, folder):
    """The deck with the trim logic library written into it, its co-simulation image linked into folder,
    since run_deck gives $ROOT only to the deck itself."""
    include = f".include $ROOT/{tester.TRIM_LOGIC}"
    if text.count(include) != 1:
        raise BenchError(f"the deck does not include {tester.TRIM_LOGIC} once")
    return text.replace(include, tester.logic_text(tester.TRIM_LOGIC, Path(folder)).rstrip("\n"))


# runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed_run(folder, name, body, header, netlist):
    start = cpu_seconds()
    run_deck(folder, name, body, header, netlist)
    return cpu_seconds() - start


def function_results(folder, vdd):
    table = measure.read_table(os.path.join(folder, "function"), measure.TRIM_COLUMNS + ["v(out)"])
    return measure.trim_code(table, WHEN, vdd), output_errors(table, POINTS)


def run(folder, header, netlist, corner, vdd):
    card_path = vamodel.card_path(corner)
    vamodel.compiled()
    for path in (card_path, header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: missing")
    model_folder = os.path.join(folder, "model")
    prepare(folder)
    prepare(model_folder)

    # pre-trim offset of the transistors
    log = run_deck(folder, "pretrim", open(PRETRIM).read(), header, netlist)
    found = measure.read_figures(log, PRETRIM_FIGURES + ["feedback_factor"])
    offset_mv = measure.pretrim(*(found[name] for name in PRETRIM_FIGURES))[0]

    # transistors
    function = open(FUNCTION).read()
    transistor_cpu = timed_run(folder, "function", inline_logic(function, folder), header, netlist)
    transistor_code, transistor_errors = function_results(folder, vdd)

    # the view, its card carrying this part's offset and divider ratio
    _, params = vamodel.read_card(card_path)
    upper, lower = divider_legs(params["rtop"] + params["rbot"], found["feedback_factor"])
    card = vamodel.card_with(card_path, os.path.join(model_folder, os.path.basename(card_path)),
                             offset=offset_mv * 1e-3, rtop=upper, rbot=lower)
    deck = vamodel.model_deck(inline_logic(function, model_folder), vamodel.model_name(corner))
    model_cpu = timed_run(model_folder, "function", deck, header, card)
    model_code, model_errors = function_results(model_folder, vdd)

    if not model_cpu > 0:
        raise BenchError("the model run took no CPU time")
    distance = code_distance(transistor_code, model_code)
    difference_mv = error_difference(model_errors, transistor_errors) * 1e3
    worst = lambda errors: max(abs(error) for error in errors) * 1e3
    return [
        ("offset_mv", offset_mv, 4),
        ("code_transistors", transistor_code, 2),
        ("code_model", model_code, 2),
        ("code_distance", distance, 2),
        ("code_mismatches", mismatched(distance, difference_mv), 1),
        ("error_mv_transistors", worst(transistor_errors), 4),
        ("error_mv_model", worst(model_errors), 4),
        ("error_diff_mv", difference_mv, 4),
        ("cpu_transistors_s", transistor_cpu, 4),
        ("cpu_model_s", model_cpu, 4),
        ("cpu_ratio", transistor_cpu / model_cpu, 4),
    ]


def main(argv=None):
    try:
        args = command_arguments(argv, __doc__)
        emit_all(run(args.folder, args.header, args.netlist, args.corner, args.vdd))
    except (BenchError, measure.MeasureError, vamodel.ViewError, tester.TesterError, OSError) as error:
        print(f"vamodel_codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
