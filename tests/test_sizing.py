import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
SWEEP = ROOT / "sizing" / "sweep.py"
LOOKUP = ROOT / "sizing" / "lookup.py"

# square-law device of the synthetic tables
K = 2e-3
VT = 0.3
FLOOR = 0.0025
LAMBDA = 0.1
CGG = 20e-15
WIDTH = 10.0


def load_module(path):
    spec = importlib.util.spec_from_file_location(f"sizing_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lookup = load_module(LOOKUP)


def assert_close(actual, expected):
    assert actual == pytest.approx(expected, rel=0.01)


def square_law(gm_id):
    overdrive = 2 / gm_id
    return {
        "vgs": VT + overdrive,
        "id_per_w": K * overdrive**2 / WIDTH,
        "gm_gds": 2 / (LAMBDA * overdrive),
        "ft_hz": 2 * K * overdrive / (2 * math.pi * CGG),
    }


def run_script(script, *arguments, environment=None):
    return subprocess.run([sys.executable, str(script), *arguments], capture_output=True, text=True,
                          env=environment, timeout=120)


# known answers

def test_tolerance_catches_factor_two_and_sign():
    for wrong in (2.0, 0.5, -1.0):
        with pytest.raises(AssertionError):
            assert_close(wrong, 1.0)


@pytest.mark.parametrize("gm_id", [5.0, 10.0, 12.5, 15.0, 18.0])
def test_square_law_by_gm_id(gm_id):
    table = lookup.load(CASES / "square_law.csv")
    for column, expected in square_law(gm_id).items():
        assert_close(table.at_gm_id(column, gm_id), expected)


def test_square_law_by_vgs():
    table = lookup.load(CASES / "square_law.csv")
    assert table.at_vgs("id_per_w", 0.5) == pytest.approx(K * 0.04 / WIDTH, rel=1e-9)
    assert_close(table.at_vgs("id", 0.555), K * 0.255**2)
    assert_close(table.at_vgs("gm_id", 0.7), 5.0)


def test_row_order_does_not_matter():
    rising = lookup.load(CASES / "square_law.csv")
    falling = lookup.load(CASES / "square_law_reversed.csv")
    assert falling.vgs_range == rising.vgs_range
    assert falling.gm_id_range == rising.gm_id_range
    for gm_id in (4.0, 10.0, 12.5, 33.0):
        assert falling.at_gm_id("vgs", gm_id) == pytest.approx(rising.at_gm_id("vgs", gm_id), rel=1e-12)
        assert_close(falling.at_gm_id("vgs", gm_id), square_law(gm_id)["vgs"])
    for vgs in (0.355, 0.62, 1.195):
        assert falling.at_vgs("id", vgs) == pytest.approx(rising.at_vgs("id", vgs), rel=1e-12)


def test_gm_id_lookup_takes_the_falling_side():
    table = lookup.load(CASES / "leaky.csv")
    low, high = table.gm_id_range
    assert high == pytest.approx(20.0, rel=1e-9)
    assert low == pytest.approx(2 * 0.9 / (0.9**2 + FLOOR), rel=1e-9)
    assert table.at_gm_id("vgs", 20.0) == pytest.approx(0.35, abs=1e-12)

    # gm_id = 10 on both sides of the peak, at overdrives of (2 +- sqrt(3)) / 20
    assert_close(table.at_gm_id("vgs", 10.0), VT + (2 + math.sqrt(3)) / 20)
    assert table.at_vgs("gm_id", 0.31) < 10.0 < table.at_vgs("gm_id", 0.32)


def test_array_query():
    table = lookup.load(CASES / "square_law.csv")
    values = table.at_gm_id("vgs", np.array([10.0, 5.0]))
    assert values == pytest.approx([0.5, 0.7], rel=1e-9)


# errors

def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        lookup.load(tmp_path / "sg13_lv_nmos_L0.50_T27.csv")
    with pytest.raises(FileNotFoundError):
        lookup.open_table("nmos", 0.7, 27, folder=CASES)


def test_bad_header_raises():
    with pytest.raises(lookup.TableError, match="header"):
        lookup.load(CASES / "bad_header.csv")


def test_non_numeric_cell_raises():
    with pytest.raises(lookup.TableError, match="not a number"):
        lookup.load(CASES / "bad_cell.csv")


def test_nan_cell_raises(tmp_path):
    lines = (CASES / "square_law.csv").read_text().splitlines()
    cells = lines[5].split(",")
    cells[5] = "nan"
    lines[5] = ",".join(cells)
    path = tmp_path / "nan.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(lookup.TableError, match="finite"):
        lookup.load(path)


def test_short_row_raises(tmp_path):
    lines = (CASES / "square_law.csv").read_text().splitlines()
    lines[4] = lines[4].rsplit(",", 1)[0]
    path = tmp_path / "short.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(lookup.TableError, match="cells"):
        lookup.load(path)


def test_one_row_raises():
    with pytest.raises(lookup.TableError, match="at least 2"):
        lookup.load(CASES / "one_row.csv")


@pytest.mark.parametrize("gm_id", [40.5, 2.0, 0.0, -10.0, float("nan")])
def test_gm_id_out_of_range_raises(gm_id):
    table = lookup.load(CASES / "square_law.csv")
    with pytest.raises(lookup.TableError, match="outside"):
        table.at_gm_id("vgs", gm_id)


def test_gm_id_on_rising_side_only_raises():
    table = lookup.load(CASES / "leaky.csv")
    with pytest.raises(lookup.TableError, match="outside"):
        table.at_gm_id("vgs", 1.0)


@pytest.mark.parametrize("vgs", [0.34, 1.21, float("nan")])
def test_vgs_out_of_range_raises(vgs):
    table = lookup.load(CASES / "square_law.csv")
    with pytest.raises(lookup.TableError, match="outside"):
        table.at_vgs("id", vgs)


def test_unknown_column_raises():
    table = lookup.load(CASES / "square_law.csv")
    with pytest.raises(lookup.TableError, match="no column"):
        table.at_vgs("idsat", 0.5)


# command line of lookup.py

def test_lookup_command(tmp_path):
    shutil.copy(CASES / "square_law.csv", tmp_path / "sg13_lv_nmos_L0.50_T27.csv")
    result = run_script(LOOKUP, "nmos", "0.5", "27", "--gm-id", "10", "--tables", str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = dict(line.split()[:2] for line in result.stdout.splitlines()[1:])
    assert float(values["vgs"]) == pytest.approx(0.5, abs=1e-4)
    assert_close(float(values["id_per_w"]), K * 0.04 / WIDTH)
    assert_close(float(values["gm_gds"]), 100.0)

    result = run_script(LOOKUP, "nmos", "0.5", "27", "--gm-id", "50", "--tables", str(tmp_path))
    assert result.returncode == 1
    assert "outside" in result.stderr

    result = run_script(LOOKUP, "pmos", "0.5", "27", "--vgs", "0.6", "--tables", str(tmp_path))
    assert result.returncode == 1
    assert "no table" in result.stderr


# failures of sweep.py

def fake_kit(folder):
    models = folder / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models.parent / ".spiceinit").write_text("")
    (models / "cornerMOSlv.lib").write_text("")
    return folder


FAKE_NAN = """
import sys
deck = open(sys.argv[-1]).read().splitlines()
words = next(line for line in deck if line.startswith("wrdata")).split()
with open(words[1], "w") as handle:
    handle.write(" ".join(["v-sweep"] + words[2:]) + "\\n")
    for index in range(111):
        handle.write(" ".join([f"{0.1 + 0.01 * index:.3f}"] + ["nan"] * (len(words) - 2)) + "\\n")
"""


def fake_ngspice(folder, body):
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!{sys.executable}\n{body}")
    program.chmod(0o755)
    return folder


def sweep_environment(pdk_root, path):
    environment = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "PATH")}
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    environment["PATH"] = str(path)
    return environment


def failed_sweep(tmp_path, environment):
    tables = tmp_path / "tables"
    result = run_script(SWEEP, "--work", str(tmp_path / "work"), "--tables", str(tables),
                        "--device", "nmos", "--length", "0.5", "--temp", "27", environment=environment)
    assert result.returncode != 0
    assert not tables.exists()
    return result.stderr


def test_sweep_needs_pdk_root(tmp_path):
    bin_folder = fake_ngspice(tmp_path / "bin", "import sys\nsys.exit(0)\n")
    assert "PDK_ROOT is not set" in failed_sweep(tmp_path, sweep_environment(None, bin_folder))


def test_sweep_rejects_wrong_kit(tmp_path):
    bin_folder = fake_ngspice(tmp_path / "bin", "import sys\nsys.exit(0)\n")
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    message = failed_sweep(tmp_path, sweep_environment(nokit, bin_folder))
    assert "does not hold the ihp-sg13g2 kit" in message


def test_sweep_needs_ngspice(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    message = failed_sweep(tmp_path, sweep_environment(fake_kit(tmp_path / "kit"), empty))
    assert "ngspice was not found" in message


def test_sweep_reports_failed_run(tmp_path):
    bin_folder = fake_ngspice(tmp_path / "bin", "import sys\nsys.exit(3)\n")
    message = failed_sweep(tmp_path, sweep_environment(fake_kit(tmp_path / "kit"), bin_folder))
    assert "exited with 3" in message


def test_sweep_reports_missing_output(tmp_path):
    bin_folder = fake_ngspice(tmp_path / "bin", "print('Error: no such vector')\n")
    message = failed_sweep(tmp_path, sweep_environment(fake_kit(tmp_path / "kit"), bin_folder))
    assert "no such vector" in message


def test_sweep_reports_nan(tmp_path):
    bin_folder = fake_ngspice(tmp_path / "bin", FAKE_NAN)
    message = failed_sweep(tmp_path, sweep_environment(fake_kit(tmp_path / "kit"), bin_folder))
    assert "NaN" in message


# real sweep at two lengths and 27 C

@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    tables = folder / "tables"
    result = run_script(SWEEP, "--work", str(folder / "work"), "--tables", str(tables),
                        "--length", "0.13", "--length", "0.5", "--temp", "27")
    assert result.returncode == 0, result.stderr
    return tables


def test_sweep_writes_tables(swept):
    names = sorted(path.name for path in swept.glob("*.csv"))
    assert names == [f"sg13_lv_{kind}_L{length}_T27.csv" for kind in ("nmos", "pmos") for length in ("0.13", "0.50")]
    first = (swept / names[0]).read_text().splitlines()[0]
    assert first == "# generated by sizing/sweep.py (mos_tt, vds 0.4 V, w 10 um); do not edit"


def test_sweep_physics(swept):
    nmos = lookup.open_table("nmos", 0.5, 27, folder=swept)
    pmos = lookup.open_table("pmos", 0.5, 27, folder=swept)
    for table in (nmos, pmos):
        gm_id = table.column("gm_id")
        assert np.all((gm_id > 0.5) & (gm_id < 40))
        assert 25 < gm_id.max() < 36
        assert table.gm_id_range[0] < 2
        assert 0.15 < table.at_vgs("vth", 0.6) < 0.5
        assert np.all(np.diff(table.column("id")) > 0)
    assert nmos.at_vgs("id", 1.2) > 2 * pmos.at_vgs("id", 1.2)
    short = lookup.open_table("nmos", 0.13, 27, folder=swept)
    assert short.at_vgs("ft_hz", 0.8) > 1e9
    assert short.at_vgs("ft_hz", 0.8) > nmos.at_vgs("ft_hz", 0.8)


def test_committed_tables_are_current(swept):
    for kind in ("nmos", "pmos"):
        fresh = lookup.open_table(kind, 0.5, 27, folder=swept)
        committed = lookup.open_table(kind, 0.5, 27)
        for column in lookup.COLUMNS:
            assert committed.column(column) == pytest.approx(fresh.column(column), rel=1e-5)
