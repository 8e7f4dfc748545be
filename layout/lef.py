#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import gdstk

METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}

# pin use and direction of the amplifier macro
PINS = {
    "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "ibias": ("INPUT", "ANALOG"),
    "inp": ("INPUT", "ANALOG"), "out": ("OUTPUT", "ANALOG"), "tap": ("INOUT", "ANALOG"), "fb": ("INPUT", "ANALOG"),
    "pd": ("INPUT", "SIGNAL"), "trim_en": ("INPUT", "SIGNAL"), "det": ("OUTPUT", "SIGNAL"),
    **{f"code{bit}": ("INPUT", "SIGNAL") for bit in range(6)},
}


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def rect(box):
    (x0, y0), (x1, y1) = box
    return f"RECT {number(x0)} {number(y0)} {number(x1)} {number(y1)} ;"


def macro(cell):
    """LEF lines of one flat cell: its size, a pin for each port label, and each metal's blockage."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise SystemExit(f"{cell.name} must start at the origin, not at ({x0}, {y0})")
    pins = {}
    for label in cell.labels:
        if label.texttype != 2 or label.layer not in METALS:
            continue
        shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (label.layer, 2)
                  and polygon.contain(label.origin)]
        if not shapes:
            raise SystemExit(f"{cell.name}: the port label {label.text} sits on no pin shape")
        pins.setdefault(label.text, []).extend((label.layer, shape) for shape in shapes)
    unknown = sorted(set(pins) - set(PINS))
    missing = sorted(set(PINS) - set(pins))
    if unknown or missing:
        raise SystemExit(f"{cell.name}: ports not in the pin table {unknown}, pins without a port label {missing}")

    lines = [f"MACRO {cell.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {number(x1)} BY {number(y1)} ;"]
    for name in sorted(pins):
        direction, use = PINS[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, shape in pins[name]:
            lines += [f"      LAYER {METALS[layer]} ;", f"        {rect(shape.bounding_box())}"]
        lines += ["    END", f"  END {name}"]

    # every metal not under a pin is blocked over its extent
    lines.append("  OBS")
    for layer, metal in METALS.items():
        drawn = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, 0)]
        held = [shape for shapes in pins.values() for kind, shape in shapes if kind == layer]
        rest = gdstk.boolean(drawn, held, "not") if held else drawn
        if rest:
            box = gdstk.Cell("rest").add(*rest).bounding_box()
            lines += [f"    LAYER {metal} ;", f"      {rect(box)}"]
    lines += ["  END", f"END {cell.name}"]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("lef", type=Path)
    args = parser.parse_args()
    tops = gdstk.read_gds(str(args.gds)).top_level()
    if len(tops) != 1:
        raise SystemExit(f"{args.gds} holds {len(tops)} top cells")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""] + macro(tops[0]) + ["", "END LIBRARY"]
    args.lef.parent.mkdir(parents=True, exist_ok=True)
    args.lef.write_text("\n".join(lines) + "\n")
    print(f"{args.lef}: {len([line for line in lines if line.startswith('  PIN')])} pins")


if __name__ == "__main__":
    sys.exit(main())
