#!/usr/bin/env python3
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from netlist import NetlistError, number  # noqa: E402

NETLIST = ROOT / "spice/chatrim_amp.spice"
BLOCKS = ["chatrim_core", "chatrim_bias", "chatrim_trimdac", "chatrim_switch", "chatrim_divider"]
NETS = ["inp", "inm", "cxa", "cxb", "out", "tap", "fb"]
BEGIN = "* wire loads between the blocks, measured on the macro's extraction by layout/wire_loads.py"
END = "* end of wire loads"

# a value within this of the committed one needs no new netlist
TOLERANCE_FF = 0.5
TOLERANCE = 0.05


def capacitance(path, top):
    """Total capacitance on every net of one extracted subcircuit, in fF, coupling counted on both sides."""
    if not path.exists():
        raise SystemExit(f"{path} is missing, extract {top} first")
    totals, inside, ports = defaultdict(float), False, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == top
            ports = words[2:] if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC":
            if len(words) < 4:
                raise SystemExit(f"{path}: cannot read the line {line}")
            try:
                farads = number(words[3])
            except NetlistError as error:
                raise SystemExit(f"{path}: {error}") from None
            for net in words[1:3]:
                totals[net] += farads * 1e15
    if ports is None:
        raise SystemExit(f"{path} holds no subcircuit {top}")
    return totals, ports


def measure(folder):
    macro, _ = capacitance(folder / "chatrim_amp.spice", "chatrim_amp")
    blocks = defaultdict(float)
    for block in BLOCKS:
        totals, ports = capacitance(folder / f"{block}.spice", block)
        for net in ports:
            blocks[net] += totals.get(net, 0.0)
    loads = {}
    for net in NETS:
        if net not in macro:
            raise SystemExit(f"the macro's extraction has no capacitance on {net}")
        loads[net] = macro[net] - blocks[net]
        if loads[net] < -TOLERANCE_FF:
            raise SystemExit(f"{net}: the macro holds {macro[net]:.2f} fF, less than its blocks' {blocks[net]:.2f} fF")
        loads[net] = max(loads[net], 0.0)
    return loads


def committed(text):
    loads = {}
    for line in section(text).splitlines()[1:-1]:
        match = re.fullmatch(r"xw(\w+) (\w+) vss cparasitic c=([0-9.]+)f", line.strip())
        if not match or match[1] != match[2]:
            raise SystemExit(f"{NETLIST.name}: cannot read the wire load line {line}")
        loads[match[1]] = float(match[3])
    return loads


def section(text):
    start, end = text.find(BEGIN), text.find(END)
    if start < 0 or end < start:
        raise SystemExit(f"{NETLIST.name} has no wire load section")
    return text[start:end + len(END)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", type=Path, default=ROOT / "build/extracted")
    parser.add_argument("--check", action="store_true", help="compare with the committed loads, write nothing")
    parser.add_argument("--unloaded", type=Path, help="write the macro's netlist without its wire loads here, and stop")
    args = parser.parse_args()
    text = NETLIST.read_text()
    if args.unloaded:
        committed(text)
        args.unloaded.parent.mkdir(parents=True, exist_ok=True)
        args.unloaded.write_text(text.replace(section(text) + "\n", ""))
        return 0
    loads = measure(args.extracted)
    if args.check:
        old = committed(text)
        stale = [f"{net} {old.get(net, 0):.1f} fF committed, {loads[net]:.1f} fF measured" for net in NETS
                 if net not in old or abs(old[net] - loads[net]) > max(TOLERANCE_FF, TOLERANCE * loads[net])]
        for net in NETS:
            print(f"{net:4s} {loads[net]:7.2f} fF measured, {old.get(net, float('nan')):7.2f} fF committed")
        if stale:
            raise SystemExit("wire loads out of date (make wire-loads): " + "; ".join(stale))
        return 0
    lines = [BEGIN] + [f"xw{net} {net} vss cparasitic c={loads[net]:.1f}f" for net in NETS] + [END]
    NETLIST.write_text(text.replace(section(text), "\n".join(lines)))
    for net in NETS:
        print(f"{net:4s} {loads[net]:7.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
