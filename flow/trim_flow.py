#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
WORK = os.path.join(ROOT, "build", "flow")
CONFIG = os.path.join(FLOW, "config.mk")
SDC = os.path.join(FLOW, "chatrim_trim.sdc")
STA_SCRIPT = os.path.join(FLOW, "sta.tcl")

CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


# report parsing

def read_route_violations(text):
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = re.search(r"Number of violations = (\d+)\.?\s*$", line)
        if not match:
            raise FlowError(f"unparsed router line: {line.strip()}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the router log holds no violation count")
    if "Complete detail routing" not in text:
        raise FlowError("the router log does not reach the end of detailed routing")
    return counts[-1]


def read_worst_slack(text, side):
    values = []
    for line in text.splitlines():
        if not line.startswith(f"worst slack {side}"):
            continue
        match = re.fullmatch(rf"worst slack {side} {NUMBER}", line.strip())
        if not match:
            raise FlowError(f"unparsed slack line: {line.strip()}")
        values.append(float(match.group(1)))
    if not values:
        raise FlowError(f"the timing report holds no 'worst slack {side}' line")
    return min(values)


def check_annotation(text):
    found = {}
    for kind in ("unannotated", "partially unannotated"):
        match = re.search(rf"^Found (\d+) {kind} drivers\.", text, re.MULTILINE)
        if not match:
            raise FlowError(f"the timing report does not count the {kind} drivers")
        found[kind] = int(match.group(1))
    missing = sum(found.values())
    if missing:
        raise FlowError(f"{missing} drivers lack parasitics")


# flow

def make_command(*targets):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    makefile = os.path.join(flow_home, "Makefile")
    if not os.path.isfile(makefile):
        raise FlowError(f"no OpenROAD-flow-scripts Makefile at {makefile}")
    return ["make", "-f", makefile, f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}", *targets]


def flow_variables(environment, names):
    result = subprocess.run(make_command(*(f"print-{name}" for name in names)), cwd=WORK,
                            env=environment, capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"the flow's variables can't be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow does not set {name}")
    return values


def run_logged(command, log_path, environment, cwd):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        with open(log_path) as log:
            tail = log.read().splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}")


def run_flow(environment):
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    run_logged(make_command("finish"), os.path.join(WORK, "flow.log"), environment, WORK)


def run_sta(environment, corner, liberty, results):
    folder = os.path.join(WORK, "sta")
    os.makedirs(folder, exist_ok=True)
    report = os.path.join(folder, f"{corner}.rpt")
    if os.path.exists(report):
        os.remove(report)
    corner_environment = dict(environment,
                              CHATRIM_LIBERTY=liberty,
                              CHATRIM_ODB=os.path.join(results, "6_final.odb"),
                              CHATRIM_SPEF=os.path.join(results, "6_final.spef"),
                              CHATRIM_SDC=SDC,
                              CHATRIM_REPORT=report)
    command = ["openroad", "-no_init", "-no_splash", "-exit", STA_SCRIPT]
    run_logged(command, os.path.join(folder, f"{corner}.log"), corner_environment, folder)
    return report


def read_file(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"missing report: {error}") from error


def collect(route_log, reports):
    figures = []
    errors = []

    try:
        figures.append(("route_violations", read_route_violations(read_file(route_log))))
    except FlowError as error:
        errors.append(f"route_violations: {error}")

    for corner in CORNERS:
        if not reports.get(corner):
            errors.append(f"{corner} corner: no timing report")
            continue
        try:
            text = read_file(reports[corner])
            check_annotation(text)
        except FlowError as error:
            errors.append(f"{corner} corner: {error}")
            continue
        for kind, side in (("setup", "max"), ("hold", "min")):
            try:
                figures.append((f"{kind}_slack_{corner}_ns", read_worst_slack(text, side)))
            except FlowError as error:
                errors.append(f"{kind} at {corner}: {error}")

    return figures, errors


def main():
    # yosys-abc can hang under a long TMPDIR, so it gets /tmp
    environment = dict(os.environ, TMPDIR="/tmp")
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    try:
        run_flow(environment)
        names = ["RESULTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        variables = flow_variables(environment, names)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    reports = {}
    for corner in CORNERS:
        try:
            reports[corner] = run_sta(environment, corner, variables[f"{corner.upper()}_LIB_FILES"],
                                      variables["RESULTS_DIR"])
        except FlowError as error:
            print(f"error: {corner} corner: {error}", file=sys.stderr)

    figures, errors = collect(os.path.join(variables["LOG_DIR"], "5_2_route.log"), reports)
    for name, value in figures:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
