#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

NETLIST = Path(__file__).resolve().parent / "chatrim_trimdac.spice"
FIRST = "* atoms typed out by spice/trimdac_atoms.py"
LAST = "* end of atoms"
ATOM = "vbpd vdd vdd sg13_lv_pmos w=1u l=4u"

# weight suffix and atom count, msb first
WEIGHTS = [("4", 32), ("3", 16), ("2", 8), ("1", 4), ("0", 2), ("h", 1)]


def atoms():
    lines = [FIRST]
    for weight, count in WEIGHTS:
        names = [f"xpu{weight}_{index}" for index in range(count)] if count > 1 else [f"xpu{weight}"]
        lines += [f"{name} unit{weight} {ATOM}" for name in names]
    return lines + [LAST]


def rewrite(text):
    lines = text.splitlines()
    if lines.count(FIRST) != 1 or lines.count(LAST) != 1:
        raise SystemExit(f"{NETLIST.name} must hold exactly one '{FIRST}' and one '{LAST}' line")
    start, end = lines.index(FIRST), lines.index(LAST)
    return "\n".join(lines[:start] + atoms() + lines[end + 1:]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true", help="exit 1 when the netlist differs, write nothing")
    args = parser.parse_args()
    text = NETLIST.read_text()
    wanted = rewrite(text)
    if args.check:
        if wanted != text:
            print(f"{NETLIST.name}: the atoms differ from the generator's, run spice/trimdac_atoms.py")
            return 1
        return 0
    NETLIST.write_text(wanted)
    return 0


if __name__ == "__main__":
    sys.exit(main())
