#!/usr/bin/env python3
"""Run the short benches once at the crossings of the supply, temperature and passive ranges.

The crossing corners are appended to a copy of signoff/chatrim.toml in build/crossings,
each bench runs there with `signoff sim`, and doc/crossings.rst is written from what
signoff prints: the bench's figures and its own verdict on each row.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CROSSINGS = [
    ("ss_cold_high", "ss", 1.32, -40, "wcs", "slow and cold at the high supply"),
    ("ff_hot_low", "ff", 1.08, 85, "bcs", "fast and hot at the low supply, kept as the corner ff_hot"),
    ("ss_hot_bcs", "ss", 1.08, 85, "bcs", "slow transistors, low resistors and capacitors"),
    ("ff_cold_wcs", "ff", 1.32, -40, "wcs", "fast transistors, high resistors and capacitors"),
]

BENCHES = ["openloop", "loop", "step", "pretrim", "idd", "function"]

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?: mismatch)?: (?P<figures>.*)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>[^:]+): (?P<text>.*)$")


class CrossingError(Exception):
    pass


def corner_block(name, process, vdd, temp, passives):
    return (f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n')


def write_config(source, target):
    text = source.read_text()
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text + "".join(corner_block(*crossing[:5]) for crossing in CROSSINGS))


def parse_output(text, bench, corner):
    """Figures and row verdicts of one `signoff sim` run; the summary line must be there."""
    figures, rows = None, []
    for line in text.splitlines():
        summary = SUMMARY.match(line)
        if summary and summary["bench"] == bench and summary["corner"] == corner:
            if figures is not None:
                raise CrossingError(f"{bench} at {corner}: two summary lines")
            figures = {}
            for item in summary["figures"].split(", "):
                name, equals, value = item.partition("=")
                if not equals:
                    raise CrossingError(f"{bench} at {corner}: unreadable figure '{item}'")
                figures[name.strip()] = value.strip()
        row = ROW.match(line)
        if row:
            rows.append((row["row"], row["verdict"], row["text"]))
    if figures is None:
        raise CrossingError(f"{bench} at {corner}: signoff printed no figures")
    return figures, rows


def run_bench(config, bench, corner):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # exit 1 with figures printed is a missed row, which is a result here
    if result.returncode not in (0, 1):
        raise CrossingError(f"{' '.join(command)} exited {result.returncode}: {result.stderr.strip()[:400]}")
    try:
        return parse_output(result.stdout, bench, corner)
    except CrossingError as error:
        raise CrossingError(f"{error} ({' '.join(command)} exited {result.returncode})") from None


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "spice", "benches", "signoff", "layout"],
                           cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise CrossingError("not a git checkout")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def render(results, revision):
    lines = [
        "Crossings",
        "=========",
        "",
        "The short benches run once at the crossings of the specification's ranges, outside CI. "
        "The figures below were written by ``make crossings`` on the tree of commit "
        f"{revision}, with ``signoff sim`` at each crossing and no mismatch. "
        "Each row verdict is the one that signoff printed for that bench.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - Supply",
        "     - Temperature",
        "     - Resistors and capacitors",
    ]
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        lines += [f"   * - {name}", f"     - {process}", f"     - {vdd} V", f"     - {temp} C", f"     - {passives}"]
    lines.append("")
    for name, _, _, _, _, about in CROSSINGS:
        lines += [name, "-" * len(name), "", f"{about[0].upper()}{about[1:]}.", ""]
        for bench in BENCHES:
            figures, rows = results[name][bench]
            shown = ", ".join(f"{key} {value}" for key, value in figures.items())
            lines += [f"``{bench}``: {shown}.", ""]
            for row, verdict, text in rows:
                lines += [f"- row {row}, {verdict}: {text}"]
            if rows:
                lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/chatrim.toml")
    parser.add_argument("--work", default="build/crossings")
    parser.add_argument("--out", default="doc/crossings.rst")
    args = parser.parse_args(argv)
    config = ROOT / args.work / "chatrim.toml"
    try:
        write_config(ROOT / args.config, config)
        results = {}
        for name, *_ in CROSSINGS:
            results[name] = {}
            for bench in BENCHES:
                results[name][bench] = run_bench(config.relative_to(ROOT), bench, name)
                print(f"{name} {bench}: done", flush=True)
        (ROOT / args.out).write_text(render(results, commit()))
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
