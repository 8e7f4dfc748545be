#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"
COLUMNS = ("vgs", "id", "id_per_w", "gm", "gds", "gm_id", "gm_gds", "cgg", "ft_hz", "vth")
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class TableError(ValueError):
    pass


def table_path(device, length, temp, folder=TABLES):
    name = DEVICES.get(device, device)
    if float(temp) != int(temp):
        raise TableError(f"tables exist at whole degrees only, not {temp} C")
    return Path(folder) / f"{name}_L{float(length):.2f}_T{int(temp):d}.csv"


def parse_cell(text, path, line, column):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}:{line}: '{text}' in column {column} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path}:{line}: '{text}' in column {column} is not a finite number")
    return value


def read_rows(path):
    header = None
    rows = []
    for line, text in enumerate(path.read_text().splitlines(), 1):
        text = text.strip()
        if not text or (header is None and text.startswith("#")):
            continue
        cells = [cell.strip() for cell in text.split(",")]
        if header is None:
            header = tuple(cells)
            if header != COLUMNS:
                raise TableError(f"{path}:{line}: header is '{text}', expected '{','.join(COLUMNS)}'")
            continue
        if len(cells) != len(COLUMNS):
            raise TableError(f"{path}:{line}: {len(cells)} cells, expected {len(COLUMNS)}")
        rows.append([parse_cell(cell, path, line, column) for cell, column in zip(cells, COLUMNS)])
    if header is None:
        raise TableError(f"{path}: no header row")
    if len(rows) < 2:
        raise TableError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    return np.array(rows)


class Table:
    def __init__(self, data, source="table"):
        self.source = source
        order = np.argsort(data[:, 0], kind="stable")
        self.data = {column: data[order, index] for index, column in enumerate(COLUMNS)}
        vgs = self.data["vgs"]
        if not np.all(np.diff(vgs) > 0):
            raise TableError(f"{source}: vgs repeats a value")

        # gm/ID is double-valued around its peak, so lookups by gm/ID use only the falling branch
        gm_id = self.data["gm_id"]
        first = len(gm_id) - 1 - int(np.argmax(gm_id[::-1]))
        last = first
        while last + 1 < len(gm_id) and gm_id[last + 1] < gm_id[last]:
            last += 1
        if last == first:
            raise TableError(f"{source}: gm_id does not fall with vgs anywhere")
        self.falling = slice(first, last + 1)

    @property
    def vgs_range(self):
        vgs = self.data["vgs"]
        return float(vgs[0]), float(vgs[-1])

    @property
    def gm_id_range(self):
        branch = self.data["gm_id"][self.falling]
        return float(branch[-1]), float(branch[0])

    def column(self, name):
        if name not in self.data:
            raise TableError(f"{self.source}: no column '{name}' (columns are {', '.join(COLUMNS)})")
        return self.data[name]

    def at_vgs(self, name, vgs):
        values = self.column(name)
        low, high = self.vgs_range
        query = np.asarray(vgs, dtype=float)
        if np.any(~(query >= low) | ~(query <= high)):
            raise TableError(f"{self.source}: vgs {vgs} is outside {low:g} to {high:g} V")
        return self._result(np.interp(query, self.data["vgs"], values))

    def at_gm_id(self, name, gm_id):
        values = self.column(name)[self.falling]
        low, high = self.gm_id_range
        query = np.asarray(gm_id, dtype=float)
        if np.any(~(query >= low) | ~(query <= high)):
            raise TableError(f"{self.source}: gm_id {gm_id} is outside {low:g} to {high:g} 1/V")
        branch = self.data["gm_id"][self.falling]
        return self._result(np.interp(query, branch[::-1], values[::-1]))

    @staticmethod
    def _result(values):
        return float(values) if values.ndim == 0 else values


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table at {path}")
    return Table(read_rows(path), source=str(path))


def open_table(device, length, temp, folder=TABLES):
    return load(table_path(device, length, temp, folder))


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Look up a gm/ID table of the SG13G2 low-voltage MOS devices.")
    parser.add_argument("device", choices=sorted(DEVICES))
    parser.add_argument("length", type=float, help="length in um")
    parser.add_argument("temp", type=float, help="temperature in C")
    query = parser.add_mutually_exclusive_group(required=True)
    query.add_argument("--gm-id", type=float, help="gm/ID in 1/V, on the branch where it falls with vgs")
    query.add_argument("--vgs", type=float, help="|vgs| in V")
    parser.add_argument("--tables", type=Path, default=TABLES, help="folder of the CSV tables")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        table = open_table(arguments.device, arguments.length, arguments.temp, arguments.tables)
        if arguments.gm_id is not None:
            lookup, value = table.at_gm_id, arguments.gm_id
            where = f"gm_id {value:g} 1/V"
        else:
            lookup, value = table.at_vgs, arguments.vgs
            where = f"vgs {value:g} V"
        results = [
            ("id_per_w", f"{lookup('id_per_w', value):.4g} A/um"),
            ("vgs", f"{lookup('vgs', value):.4f} V"),
            ("gm_id", f"{lookup('gm_id', value):.3f} 1/V"),
            ("gm_gds", f"{lookup('gm_gds', value):.4g}"),
            ("ft_hz", f"{lookup('ft_hz', value):.4g} Hz"),
        ]
    except (TableError, OSError) as error:
        print(f"lookup.py: error: {error}", file=sys.stderr)
        return 1

    print(f"{DEVICES[arguments.device]} at l {arguments.length:g} um, {arguments.temp:g} C, {where}")
    for name, text in results:
        print(f"  {name:9s} {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
