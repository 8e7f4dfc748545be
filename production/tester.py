#!/usr/bin/env python3
"""The tester's trim procedure, run on a simulated chatrim part."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, read_table, sample_at  # noqa: E402

HERE = ROOT / "production"
EXTRACTED = Path("build/extracted")
TOP_CELLS = ["spice/chatrim_amp.spice", "spice/chatrim.spice"]
TRIM_LOGIC = "benches/lib/trim_logic.spice"
FUSE_LOGIC = "production/fuse_logic.spice"

# tester timing, with done rising at 151 us on the templates' 50 kHz clock
TRIM_STOP = 210e-6
READ_TIME = 201e-6
MISSION_LEVELS = [0.125, 0.05, 0.2]
MISSION_WINDOW = 15e-6
MISSION_START = 40e-6
SUPPLY_RAMP = 5e-6
OFFSET_LEVEL = 0.125
SETTLE_SPAN = 5e-6
SETTLE_LIMIT = 0.02e-3
GAIN = 4.0
FULL_SCALE = 31
MAX_JOBS = 2

TRIM_COLUMNS = ["time", "trim", "done", "sign", "bit4", "bit3", "bit2", "bit1", "bit0"]
MISSION_COLUMNS = ["time", "v(inp)", "inm", "v(out)", "trim", "done", "dac5", "dac4", "dac3", "dac2", "dac1", "dac0"]

NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|^\s*undefined parameter|unable to open|^message: .*(failed to|cannot open|mismatched)|"
    r"^too (few|many) parameters for subcircuit|^warning(: (upper|lower) limit| from checkvalid| : ic on non-existent node)",
    re.I | re.M)


class TesterError(Exception):
    pass


# configuration

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    params: tuple


def load_config(path):
    """A signoff configuration with the files that it includes, lists added up."""
    merged = {}
    queue = [Path(path)]
    while queue:
        current = queue.pop(0)
        try:
            with open(current, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TesterError(f"{current}: {error}") from None
        included = data.pop("include", [])
        queue += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for key, value in data.items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            elif isinstance(value, dict):
                merged.setdefault(key, {}).update(value)
            else:
                merged[key] = value
    if merged.get("kit") != "ihp-sg13g2":
        raise TesterError(f"{path}: kit {merged.get('kit')!r}, the templates need ihp-sg13g2")
    return merged


def corners(config):
    found = {}
    for entry in config.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                                      tuple(entry.get("params", {}).items()))
    return found


def corner_of(config, name):
    found = corners(config)
    if name not in found:
        raise TesterError(f"no corner {name}, the configuration has {', '.join(found)}")
    return found[name]


@dataclass(frozen=True)
class Limits:
    offset_min_mv: float
    offset_max_mv: float
    error_max_mv: float


def limits(config):
    rows = {row["name"]: row for row in config.get("spec", [])}
    try:
        return Limits(float(rows["offset_trimmed"]["min"]), float(rows["offset_trimmed"]["max"]),
                      float(rows["function"]["max"]))
    except KeyError as error:
        raise TesterError(f"the configuration has no limit {error} for offset_trimmed or function") from None


def models(corner, mismatch, pdk_root):
    folder = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}{end}"), ("MOShv", f"mos_{corner.process}{end}"),
                ("RES", f"res_{corner.res}{end}"), ("CAP", f"cap_{corner.cap}{end}"),
                ("HBT", f"hbt_{corner.hbt}{end}"), ("DIO", f"dio_{diode}")]
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections] + [
        f".include {folder}/sg13g2_bondpad.lib"]


def header(config, corner, sample, pdk_root):
    """Models, seed, temperature and supply as signoff writes them. Sample 0 is the part without mismatch."""
    lines = models(corner, sample > 0, pdk_root)
    lines += [f".option seed={sample or 1} {config.get('spice', {}).get('options', '')}".rstrip(),
              f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in corner.params]
    lines += [f'.include "{ROOT / name}"' for name in config.get("spice", {}).get("include", [])]
    return "\n".join(lines)


def spiceinit(pdk_root):
    osdi = sorted(Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise TesterError(f"no OSDI models under {pdk_root}/ihp-sg13g2")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


# netlists

def cell_files(config, choice):
    """The cell files, extractions first as signoff orders them, and a line that says which blocks are drawn."""
    library = config.get("library", {})
    cells = [dict(name=name) for name in library.get("cells", [])] + config.get("cell", [])
    extractions, schematics, drawn, plain = [], [], [], []
    for cell in cells:
        name = cell["name"]
        layout = cell.get("layout", library.get("layout", "").format(cell=name))
        schematic = cell.get("schematic", library.get("schematic", "spice/{cell}.spice").format(cell=name))
        schematic = schematic if isinstance(schematic, list) else [schematic]
        extracted = EXTRACTED / f"{name}.spice"
        if choice == "schematic" or not layout:
            schematics += schematic
            plain.append(name)
            continue
        if not (ROOT / extracted).is_file():
            if choice == "extracted":
                raise TesterError(f"no extraction of {name} at {extracted}: run make layout, then signoff extract")
            schematics += schematic
            plain.append(name)
            continue
        if (ROOT / layout).is_file() and (ROOT / layout).stat().st_mtime > (ROOT / extracted).stat().st_mtime:
            raise TesterError(f"{extracted} is older than {layout}: run signoff extract signoff/chatrim.toml {name}")
        extractions.append(str(extracted))
        drawn.append(name)
    said = f"extracted {', '.join(drawn) or 'none'}, schematic {', '.join(plain) or 'none'}"
    files = extractions + schematics + TOP_CELLS
    missing = [name for name in files if not (ROOT / name).is_file()]
    if missing:
        raise TesterError(f"missing netlist {', '.join(missing)}")
    return files, said


def logic_text(name, folder):
    """The logic library with its co-simulation image linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the image is reached through a lower-case link.
    """
    text = (ROOT / name).read_text()
    paths = re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', text)
    if len(paths) != 1:
        raise TesterError(f"{name}: expected one sim_args image, found {len(paths)}")
    image = Path(paths[0].replace("$ROOT", str(ROOT)))
    if not image.is_file():
        raise TesterError(f"{image} is missing: run make rtl")
    link = folder / "trim_image.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    return text.replace(paths[0], "./trim_image.vvp")


# runs

@dataclass(frozen=True)
class Part:
    config: dict
    corner: Corner
    sample: int
    netlists: str
    out: Path
    pdk_root: str

    @property
    def name(self):
        return f"{self.corner.name}_sample_{self.sample}"

    @property
    def folder(self):
        return self.out / self.name

    def describe(self):
        seed = f"mismatch seed {self.sample}" if self.sample else "no mismatch"
        return f"{self.corner.name} sample {self.sample} ({self.corner.vdd:g} V, {self.corner.temp:g} C, {seed})"


def ngspice_errors(text):
    return [line.strip()[:200] for line in text.splitlines() if NGSPICE_ERROR.search(line)]


def run_deck(part, step, template, logic, fields):
    """Write the deck from its template and run it in the part's own folder for that step."""
    folder = part.folder / step
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file() or old.is_symlink():
            old.unlink()
    files, said = cell_files(part.config, part.netlists)
    cells = "\n".join(f'.include "{ROOT / name}"' for name in files)
    fields = dict(fields, header=header(part.config, part.corner, part.sample, part.pdk_root), cells=cells,
                  logic=logic_text(logic, folder))
    try:
        deck = Template((HERE / template).read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise TesterError(f"{template}: no value for {error}") from None
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit(part.pdk_root))
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    start = time.monotonic()
    try:
        # warnings go to their own file, since ngspice interleaves them with the printed lines
        with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as errors:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=errors,
                                  stdin=subprocess.DEVNULL, env=environment)
    except OSError as error:
        raise TesterError(f"ngspice could not be started: {error}") from None
    seconds = time.monotonic() - start
    problems = ngspice_errors("\n".join((folder / name).read_text(errors="replace") for name in ("run.log", "run.err")))
    if done.returncode != 0:
        problems.append(f"exit code {done.returncode}")
    if problems:
        raise TesterError(f"ngspice failed in {folder}: {'; '.join(problems[:3])}")
    return folder, said, seconds


# results

@dataclass(frozen=True)
class Code:
    bits: str

    def __post_init__(self):
        if not re.fullmatch(r"[01]{6}", self.bits):
            raise TesterError(f"fuse code {self.bits!r} is not six bits")

    @property
    def negative(self):
        return self.bits[0] == "1"

    @property
    def magnitude(self):
        return int(self.bits[1:], 2)

    @property
    def value(self):
        return -self.magnitude if self.negative else self.magnitude

    @property
    def signed(self):
        """The signed value as text, keeping the sign of a zero magnitude, which the half LSB follows."""
        return f"{'-' if self.negative else '+'}{self.magnitude}"

    @property
    def out_of_range(self):
        return self.magnitude == FULL_SCALE


def logic_level(value, vdd, what):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise TesterError(f"{what} is at {value:.3g} V, between the logic levels")


def reached(table, stop, path):
    if table["time"][-1] < stop * (1 - 1e-6):
        raise TesterError(f"{path}: the run ends at {table['time'][-1]:.4g} s, before {stop:.4g} s")


def trim_result(path, vdd, when=READ_TIME, stop=TRIM_STOP):
    """The code_out pins, read while start is still held after done."""
    try:
        table = read_table(str(path), TRIM_COLUMNS)
        reached(table, stop, path)
        if not logic_level(sample_at(table["time"], table["trim"], when), vdd, "trim_en"):
            raise TesterError(f"{path}: trim_en is low at the read, the search is not held")
        if not logic_level(sample_at(table["time"], table["done"], when), vdd, "done"):
            raise TesterError(f"{path}: done is low at the read, the search did not finish")
        bits = "".join(str(logic_level(sample_at(table["time"], table[name], when), vdd, f"code_out {name}"))
                       for name in ["sign", "bit4", "bit3", "bit2", "bit1", "bit0"])
    except MeasureError as error:
        raise TesterError(str(error)) from None
    return Code(bits)


@dataclass(frozen=True)
class Mission:
    offset_mv: float
    outputs: tuple

    @property
    def worst_error_mv(self):
        return max(abs(error) for _, _, error in self.outputs)


def mission_times(levels=MISSION_LEVELS, start=MISSION_START, window=MISSION_WINDOW):
    """Sample times just before each input step. The first level also covers the power-up."""
    return [start + index * window - 0.1e-6 for index in range(len(levels))]


def mission_source(levels=MISSION_LEVELS, start=MISSION_START, window=MISSION_WINDOW):
    # the input rises with the verify deck's supply, from an unpowered part
    points = ["0 0", f"{SUPPLY_RAMP:g} {levels[0]}"]
    for index in range(1, len(levels)):
        edge = start + (index - 1) * window
        points += [f"{edge:.6g} {levels[index - 1]}", f"{edge + 1e-9:.9g} {levels[index]}"]
    return " ".join(points)


def mission_result(path, code, vdd, levels=MISSION_LEVELS):
    """Offset at the pins at 0.125 V and the error against 4 x input at each level."""
    times = mission_times(levels)
    stop = times[-1] + 0.1e-6
    try:
        table = read_table(str(path), MISSION_COLUMNS)
        reached(table, stop, path)
        if max(table["trim"]) > vdd / 2:
            raise TesterError(f"{path}: trim_en rose in mission mode")
        if max(table["done"]) > vdd / 2:
            raise TesterError(f"{path}: done rose in mission mode, the logic ran a search")
        for when in times:
            read = "".join(str(logic_level(sample_at(table["time"], table[f"dac{bit}"], when), vdd, f"code{bit}"))
                           for bit in range(5, -1, -1))
            if read != code.bits:
                raise TesterError(f"{path}: the DAC reads {read} at {when * 1e6:.4g} us, not the fuse code {code.bits}")

        def offset(when):
            return sample_at(table["time"], table["v(inp)"], when) - sample_at(table["time"], table["inm"], when)

        at = times[levels.index(OFFSET_LEVEL)]
        if abs(offset(at) - offset(at - SETTLE_SPAN)) > SETTLE_LIMIT:
            raise TesterError(f"{path}: the offset moves by more than {SETTLE_LIMIT * 1e3:g} mV in the last "
                              f"{SETTLE_SPAN * 1e6:g} us before the read, not settled")
        outputs = []
        for level, when in zip(levels, times):
            out = sample_at(table["time"], table["v(out)"], when)
            outputs.append((level, out, (out - GAIN * level) * 1e3))
    except MeasureError as error:
        raise TesterError(str(error)) from None
    return Mission(offset(at) * 1e3, tuple(outputs))


def judge(mission, bounds):
    """The reasons that a trimmed part fails, none for a pass."""
    reasons = []
    if not bounds.offset_min_mv <= mission.offset_mv <= bounds.offset_max_mv:
        reasons.append(f"offset {mission.offset_mv:.3f} mV outside {bounds.offset_min_mv:g} to {bounds.offset_max_mv:g} mV")
    if mission.worst_error_mv > bounds.error_max_mv:
        reasons.append(f"output error {mission.worst_error_mv:.3f} mV over {bounds.error_max_mv:g} mV")
    return reasons


# fuse code file

CODE_KEYS = ["corner", "sample", "bits", "code", "status", "netlist"]


def write_code_file(path, part, code, said):
    status = "out_of_range" if code.out_of_range else "trimmed"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    values = [part.corner.name, part.sample, code.bits, code.signed, status, said]
    path.write_text("".join(f"{key} = {value}\n" for key, value in zip(CODE_KEYS, values)))


def read_code_file(path):
    """Every line must be one known 'key = value', each key once, and the signed value must match the bits."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise TesterError(f"no fuse code at {path}, run the trim first") from None
    except OSError as error:
        raise TesterError(f"fuse code file: {error}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        key, value = key.strip(), value.strip()
        if not equals or key not in CODE_KEYS or key in found or not value:
            raise TesterError(f"{path}:{number}: unreadable line '{line}'")
        found[key] = value
    missing = [key for key in CODE_KEYS if key not in found]
    if missing:
        raise TesterError(f"{path}: no {', '.join(missing)}")
    code = Code(found["bits"])
    if found["code"] != code.signed:
        raise TesterError(f"{path}: code {found['code']} does not match bits {code.bits} ({code.signed})")
    if found["status"] != ("out_of_range" if code.out_of_range else "trimmed"):
        raise TesterError(f"{path}: status {found['status']} does not match bits {code.bits}")
    if not found["sample"].isdigit():
        raise TesterError(f"{path}: sample {found['sample']} is not a number")
    return found["corner"], int(found["sample"]), code


# tester steps

def trim(part):
    folder, said, seconds = run_deck(part, "trim", "trim.sp", TRIM_LOGIC, {"stop": f"{TRIM_STOP:g}"})
    return trim_result(folder / "trim", part.corner.vdd), said, seconds


def verify(part, code):
    levels = {f"fuse{5 - index}": "{vdd}" if bit == "1" else "0" for index, bit in enumerate(code.bits)}
    stop = mission_times()[-1] + 0.1e-6
    fields = dict(levels, inputs=mission_source(), stop=f"{stop:g}")
    folder, said, seconds = run_deck(part, "verify", "verify.sp", FUSE_LOGIC, fields)
    return mission_result(folder / "verify", code, part.corner.vdd), said, seconds


def print_mission(mission, bounds):
    print(f"offset at the pins, inp {OFFSET_LEVEL:g} V: {mission.offset_mv:.4g} mV "
          f"(limits {bounds.offset_min_mv:g} to {bounds.offset_max_mv:g} mV)")
    for level, out, error in mission.outputs:
        print(f"inp {level:g} V: out {out:.5f} V, error against {GAIN:g} x input {error:+.3f} mV")
    print(f"worst output error {mission.worst_error_mv:.3f} mV (limit {bounds.error_max_mv:g} mV)")


def command_trim(part, code_path):
    print(f"trim {part.describe()}")
    code, said, seconds = trim(part)
    write_code_file(code_path, part, code, said)
    print(f"netlist: {said}")
    print(f"code_out {code.bits}, code {code.signed} (sign {code.bits[0]}, magnitude {code.magnitude})")
    print(f"written to {code_path}")
    print(f"ngspice wall time {seconds:.0f} s")
    if code.out_of_range:
        print(f"OUT OF RANGE: the search ended at full scale ({code.signed}), the part is not trimmed")
        return 1
    return 0


def command_verify(part, code_path, bounds):
    corner, sample, code = read_code_file(code_path)
    if (corner, sample) != (part.corner.name, part.sample):
        raise TesterError(f"{code_path} holds the code of {corner} sample {sample}, not of {part.corner.name} sample {part.sample}")
    print(f"verify {part.describe()}, fuse code {code.bits} ({code.signed}) from {code_path}")
    if code.out_of_range:
        print("OUT OF RANGE: the code is at full scale, the part was not trimmed")
        return 1
    mission, said, seconds = verify(part, code)
    print(f"netlist: {said}")
    print_mission(mission, bounds)
    reasons = judge(mission, bounds)
    print(f"ngspice wall time {seconds:.0f} s")
    print("FAIL, " + ", ".join(reasons) if reasons else "PASS")
    return 1 if reasons else 0


@dataclass
class Row:
    sample: int
    code: Code = None
    mission: Mission = None
    result: str = ""
    seconds: float = 0.0
    said: str = ""
    offsets: dict = None


def run_part(part, bounds):
    row = Row(part.sample)
    try:
        row.code, row.said, seconds = trim(part)
        row.seconds += seconds
        write_code_file(part.folder / "fuse_code.txt", part, row.code, row.said)
        if row.code.out_of_range:
            row.result = "out of range"
            return row
        row.mission, _, seconds = verify(part, row.code)
        row.seconds += seconds
        reasons = judge(row.mission, bounds)
        row.result = "fail" if reasons else "pass"
    except TesterError as error:
        row.result = f"error: {error}"
    return row


def lot_table(rows):
    lines = [f"{'sample':>6}  {'code':>4}  {'bits':>6}  {'offset_mv':>9}  {'error_mv':>8}  {'time_s':>6}  result"]
    for row in rows:
        code = row.code.signed if row.code else "-"
        bits = row.code.bits if row.code else "-"
        offset = f"{row.mission.offset_mv:.4g}" if row.mission else "-"
        error = f"{row.mission.worst_error_mv:.3f}" if row.mission else "-"
        lines.append(f"{row.sample:>6}  {code:>4}  {bits:>6}  {offset:>9}  {error:>8}  {row.seconds:>6.0f}  {row.result}")
    passed = sum(row.result == "pass" for row in rows)
    lines.append(f"yield {passed} of {len(rows)} ({100.0 * passed / len(rows):.0f} %)")
    return "\n".join(lines)


def write_table(rows, table, table_path):
    """A lot's table under the netlists that its parts ran on, to the file and to the log."""
    said = sorted({row.said for row in rows if row.said})
    text = f"netlist: {'; '.join(said) or 'none ran'}\n{table}\n"
    Path(table_path).parent.mkdir(parents=True, exist_ok=True)
    Path(table_path).write_text(text)
    print(text, end="")
    print(f"written to {table_path}")


def command_lot(parts, bounds, jobs, table_path):
    print(f"lot of {len(parts)} at {parts[0].corner.name}, {jobs} at once")
    rows = []
    with ThreadPoolExecutor(jobs) as pool:
        for row in pool.map(lambda part: run_part(part, bounds), parts):
            print(f"sample {row.sample}: {row.result} ({row.seconds:.0f} s)", flush=True)
            rows.append(row)
    write_table(rows, lot_table(rows), table_path)
    if any(row.result.startswith("error") for row in rows):
        return 2
    return 0 if all(row.result == "pass" for row in rows) else 1


def at_temperature(part, temp):
    """The same part (corner, seed, core) retested at another temperature, in its own folder."""
    corner = replace(part.corner, name=f"{part.corner.name}_{temp:g}c", temp=temp)
    return replace(part, corner=corner)


def drift_part(part, temperatures):
    """Trim at the corner's own temperature, then read the fused part at each temperature."""
    row = Row(part.sample, offsets={})
    try:
        row.code, row.said, seconds = trim(part)
        row.seconds += seconds
        if row.code.out_of_range:
            row.result = "out of range"
            return row
        for temp in temperatures:
            mission, _, seconds = verify(at_temperature(part, temp), row.code)
            row.seconds += seconds
            row.offsets[temp] = mission
        row.result = "measured"
    except TesterError as error:
        row.result = f"error: {error}"
    return row


def drift_table(rows, temperatures, reference):
    heads = "".join(f"  {f'offset_{t:g}c_mv':>14}" for t in temperatures)
    lines = [f"{'sample':>6}  {'code':>4}{heads}  {'drift_mv':>8}  {'error_mv':>8}  result"]
    for row in rows:
        code = row.code.signed if row.code else "-"
        if row.result == "measured":
            offsets = "".join(f"  {row.offsets[t].offset_mv:>14.4g}" for t in temperatures)
            drift = max(abs(row.offsets[t].offset_mv - row.offsets[reference].offset_mv) for t in temperatures)
            error = max(row.offsets[t].worst_error_mv for t in temperatures)
            lines.append(f"{row.sample:>6}  {code:>4}{offsets}  {drift:>8.4g}  {error:>8.3f}  {row.result}")
        else:
            lines.append(f"{row.sample:>6}  {code:>4}" + "".join(f"  {'-':>14}" for _ in temperatures)
                         + f"  {'-':>8}  {'-':>8}  {row.result}")
    return "\n".join(lines)


def command_drift(parts, temperatures, jobs, table_path):
    reference = parts[0].corner.temp
    temperatures = sorted(set(temperatures) | {reference})
    print(f"drift of {len(parts)} parts trimmed at {parts[0].corner.name}, read at "
          f"{', '.join(f'{t:g}' for t in temperatures)} C, {jobs} at once")
    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(lambda part: drift_part(part, temperatures), parts))
    write_table(rows, drift_table(rows, temperatures, reference), table_path)
    return 2 if any(row.result.startswith("error") for row in rows) else 0


def code_offsets(text):
    """Offsets (mV) printed by the codes deck, by signed code; -0 and +0 apart."""
    found = {}
    for sign in (0, 1):
        for magnitude in range(FULL_SCALE + 1):
            values = re.findall(rf"^code {sign} {magnitude} offset = (\S+)\s*$", text, re.M)
            if len(values) != 1:
                raise TesterError(f"offset at sign {sign} magnitude {magnitude}: printed {len(values)} times")
            try:
                found[(sign, magnitude)] = float(values[0])
            except ValueError:
                found[(sign, magnitude)] = math.nan
            if not math.isfinite(found[(sign, magnitude)]):
                raise TesterError(f"offset at sign {sign} magnitude {magnitude}: {values[0]} is not a number")
    return found


def code_steps(offsets):
    """One LSB as the mean step from -31 to +31, the step furthest from it (name, DNL in LSB), and the largest
    departure from the line through the end codes in LSB. -0 to +0 is a whole step, the half LSB each side."""
    order = [(1, magnitude) for magnitude in range(FULL_SCALE, -1, -1)] + [(0, magnitude) for magnitude in range(FULL_SCALE + 1)]
    missing = [code for code in order if code not in offsets]
    if missing:
        raise TesterError(f"no offset at sign {missing[0][0]} magnitude {missing[0][1]}")
    names = [f"{'-' if sign else '+'}{magnitude}" for sign, magnitude in order]
    values = [offsets[code] for code in order]
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if lsb <= 0:
        raise TesterError(f"the offset falls from code -{FULL_SCALE} to +{FULL_SCALE} ({lsb:.4g} mV a step)")
    dnl = [(values[index + 1] - values[index]) / lsb - 1 for index in range(len(values) - 1)]
    worst = max(range(len(dnl)), key=lambda index: abs(dnl[index]))
    inl = max(abs(value - values[0] - lsb * index) for index, value in enumerate(values)) / lsb
    return lsb, f"{names[worst]} to {names[worst + 1]}", dnl[worst], inl


def command_codes(part, table_path):
    print(f"offset against code, {part.describe()}")
    folder, said, seconds = run_deck(part, "codes", "codes.sp", TRIM_LOGIC, {})
    offsets = code_offsets((folder / "run.log").read_text(errors="replace"))
    lines = [f"netlist: {said}", f"{'sign':>4}  {'magnitude':>9}  {'offset_mv':>9}"]
    lines += [f"{sign:>4}  {magnitude:>9}  {offsets[(sign, magnitude)]:>9.5g}" for sign, magnitude in sorted(offsets)]
    lsb, step, dnl, inl = code_steps(offsets)
    lines += [f"lsb_mv = {lsb:.5g}", f"worst_step = {step}", f"dnl_lsb = {dnl:+.4f}", f"dnl_mv = {dnl * lsb:+.5f}",
              f"inl_lsb = {inl:.4f}"]
    text = "\n".join(lines) + "\n"
    Path(table_path).parent.mkdir(parents=True, exist_ok=True)
    Path(table_path).write_text(text)
    print(text, end="")
    print(f"written to {table_path} (ngspice wall time {seconds:.0f} s)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["trim", "verify", "lot", "drift", "codes"])
    parser.add_argument("--config", default="signoff/chatrim.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sample", type=int, default=1, help="mismatch seed as signoff numbers it, 0 for none")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--netlists", choices=["auto", "extracted", "schematic"], default="auto",
                        help="the drawn blocks by their extractions or by their schematics")
    parser.add_argument("--out", default="build/production")
    parser.add_argument("--code", help="fuse code file, default OUT/CORNER_sample_N/fuse_code.txt")
    parser.add_argument("--table", help="lot table, default OUT/lot_CORNER.txt")
    parser.add_argument("--temps", default="-40,85", help="drift: temperatures (C) at which the fused parts are read")
    args = parser.parse_args(argv)
    if args.sample < 0 or args.samples < 1:
        parser.error("--sample takes 0 or more, --samples 1 or more")
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs takes 1 to {MAX_JOBS}, the machine is shared")
    pdk_root = os.environ.get("PDK_ROOT", "")
    try:
        if not Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice").is_dir():
            raise TesterError(f"PDK_ROOT does not hold the ihp-sg13g2 kit (PDK_ROOT={pdk_root})")
        config = load_config(ROOT / args.config)
        corner = corner_of(config, args.corner)
        bounds = limits(config)
        out = ROOT / args.out
        if args.step == "drift":
            parts = [Part(config, corner, sample, args.netlists, out, pdk_root) for sample in range(1, args.samples + 1)]
            temps = [float(t) for t in args.temps.split(",")]
            return command_drift(parts, temps, args.jobs, args.table or out / f"drift_{corner.name}.txt")
        if args.step == "codes":
            part = Part(config, corner, args.sample, args.netlists, out, pdk_root)
            return command_codes(part, args.table or out / f"codes_{part.name}.txt")
        if args.step == "lot":
            parts = [Part(config, corner, sample, args.netlists, out, pdk_root) for sample in range(1, args.samples + 1)]
            return command_lot(parts, bounds, args.jobs, args.table or out / f"lot_{corner.name}.txt")
        part = Part(config, corner, args.sample, args.netlists, out, pdk_root)
        code_path = Path(args.code) if args.code else part.folder / "fuse_code.txt"
        if args.step == "trim":
            return command_trim(part, code_path)
        return command_verify(part, code_path, bounds)
    except TesterError as error:
        print(f"tester {args.step}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
