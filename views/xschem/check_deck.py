#!/usr/bin/env python3
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))

import measure  # noqa: E402

PORTS = 14
TROUBLE = re.compile(r"error|could not|unable|unknown|fatal|abort|interrupted|no simulations", re.IGNORECASE)


USAGE = """usage: check_deck.py deck DECK    a deck that xschem wrote
       check_deck.py log LOG      the log of its ngspice run, whose out and error_mv are printed"""


class DeckError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def empty_subcircuits(lines):
    empty = []
    name = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1] if len(words) > 1 else "?"
        elif keyword == ".ends" and name is not None:
            empty.append(name)
            name = None
        else:
            name = None
    return empty


def check_deck(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise DeckError(f"{path}: no deck")
    lines = logical_lines(open(path).read())

    empty = empty_subcircuits(lines)
    if empty:
        raise DeckError(f"{path}: empty .subckt {', '.join(empty)}")

    # the part's own line: x for the subcircuit, n for the osdi device, the fourteen pins and a name
    parts = [line for line in lines if line[:1].lower() in "xn" and len(line.split()) == PORTS + 2]
    if len(parts) != 1:
        raise DeckError(f"{path}: {len(parts)} instances of chatrim with {PORTS} pins, one is needed")

    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            file = words[1].strip("'\"")
            if not os.path.isabs(file):
                raise DeckError(f"{path}: .include {file} is relative, the run folder would not find it")
            if not os.path.isfile(file):
                raise DeckError(f"{path}: .include {file} is missing")

    controls = [line for line in lines if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise DeckError(f"{path}: {len(controls)} .control blocks, one is needed")
    if not any(line.startswith("echo error_mv = ") for line in lines):
        raise DeckError(f"{path}: no error_mv print, the code block was lost")
    return parts[0]


def read_log(path):
    if not os.path.isfile(path):
        raise DeckError(f"{path}: no log")
    for line in open(path).read().splitlines():
        if TROUBLE.search(line) and not re.match(r"(out|error_mv) =", line.strip()):
            raise DeckError(f"{path}: ngspice says: {line.strip()}")
    try:
        figures = measure.read_figures(path, ["out", "error_mv"])
    except measure.MeasureError as error:
        raise DeckError(str(error)) from None
    if abs(figures["error_mv"] - 1000 * (figures["out"] - 0.5)) > 0.01:
        raise DeckError(f"{path}: error_mv {figures['error_mv']} does not match out {figures['out']}")
    return figures


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in ("deck", "log"):
        print(USAGE, file=sys.stderr)
        return 2
    mode, path = arguments
    try:
        if mode == "deck":
            check_deck(path)
        else:
            figures = read_log(path)
            print(f"out = {figures['out']:.6f}, error_mv = {figures['error_mv']:.3f}")
    except DeckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
