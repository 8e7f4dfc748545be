import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "kit_rules.py"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

PAD = (0.0, -10.0, 0.2, -8.0)


def load_module(path):
    spec = importlib.util.spec_from_file_location("kit_rules", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


kit_rules = load_module(SCRIPT)


def write(path, shapes, cell_name="top"):
    library = gdstk.Library()
    cell = library.new_cell(cell_name)
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def check(path, capsys, cell_name="top", *options):
    code = kit_rules.main([str(path), "--cell", cell_name, *options])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = value
    return code, values, captured.err


def transistor(x=0.0):
    # a tie butting a 2 um N+ strip and a narrow Metal1 pad, well away from the test shapes
    return [
        (ACTIV, (x - 1.0, -50.0, x + 2.0, -49.0)),
        (PSD, (x - 1.0, -50.0, x, -49.0)),
        (METAL1, (x, -60.0, x + 0.2, -58.0)),
    ]


def as_number(text):
    return float(text)


# latch-up: tie distance

def tie_and_nplus(far_edge):
    return [
        (ACTIV, (-1.0, 0.0, 0.0, 1.0)),
        (PSD, (-1.0, 0.0, 0.0, 1.0)),
        (ACTIV, (far_edge - 1.0, 0.0, far_edge, 1.0)),
        (METAL1, PAD),
    ]


def test_tie_within_20um_passes(tmp_path, capsys):
    code, values, _ = check(write(tmp_path / "a.gds", tie_and_nplus(19.9)), capsys)
    assert code == 0
    assert as_number(values["lu_b_worst_um"]) == pytest.approx(19.9, abs=0.002)


def test_tie_beyond_20um_fails(tmp_path, capsys):
    code, values, error = check(write(tmp_path / "a.gds", tie_and_nplus(20.1)), capsys)
    assert code == 1
    assert as_number(values["lu_b_worst_um"]) == pytest.approx(20.1, abs=0.002)
    assert "LU.b" in error


@pytest.mark.parametrize("corner, passes", [(14.0, True), (14.2, False)])
def test_tie_distance_is_euclidean(tmp_path, capsys, corner, passes):
    shapes = [
        (ACTIV, (-1.0, -1.0, 0.0, 0.0)),
        (PSD, (-1.0, -1.0, 0.0, 0.0)),
        (ACTIV, (corner - 1.0, corner - 1.0, corner, corner)),
        (METAL1, PAD),
    ]
    code, values, _ = check(write(tmp_path / "a.gds", shapes), capsys)
    assert as_number(values["lu_b_worst_um"]) == pytest.approx(corner * math.sqrt(2), abs=0.002)
    assert (code == 0) == passes


def test_far_end_of_a_long_strip_counts(tmp_path, capsys):
    shapes = [
        (ACTIV, (-1.0, 0.0, 25.0, 1.0)),
        (PSD, (-1.0, 0.0, 0.0, 1.0)),
        (METAL1, PAD),
    ]
    code, values, _ = check(write(tmp_path / "a.gds", shapes), capsys)
    assert code == 1
    assert as_number(values["lu_b_worst_um"]) == pytest.approx(25.0, abs=0.002)


def test_nplus_inside_nwell_needs_no_tie(tmp_path, capsys):
    shapes = [
        (NWELL, (-2.0, -2.0, 40.0, 3.0)),
        (ACTIV, (0.0, 0.0, 30.0, 1.0)),
        (METAL1, PAD),
    ]
    code, values, _ = check(write(tmp_path / "a.gds", shapes), capsys)
    assert code == 0
    assert values["lu_b_worst_um"] == "none"


def test_nplus_under_nsd_block_needs_no_tie(tmp_path, capsys):
    shapes = transistor() + [
        (ACTIV, (100.0, 0.0, 130.0, 1.0)),
        (NSD_BLOCK, (99.0, -1.0, 131.0, 2.0)),
    ]
    code, values, _ = check(write(tmp_path / "a.gds", shapes), capsys)
    assert code == 0
    assert as_number(values["lu_b_worst_um"]) == pytest.approx(2.0, abs=0.002)


def test_nplus_without_any_tie_fails(tmp_path, capsys):
    shapes = [(ACTIV, (0.0, 0.0, 2.0, 1.0)), (METAL1, PAD)]
    code, values, _ = check(write(tmp_path / "a.gds", shapes), capsys)
    assert code == 1
    assert values["lu_b_worst_um"] == "inf"


def test_pplus_inside_nwell_is_not_a_tie(tmp_path, capsys):
    shapes = [
        (NWELL, (-3.0, -2.0, 0.5, 3.0)),
        (ACTIV, (-1.0, 0.0, 2.0, 1.0)),
        (PSD, (-1.0, 0.0, 0.0, 1.0)),
        (METAL1, PAD),
    ]
    code, values, _ = check(write(tmp_path / "a.gds", shapes), capsys)
    assert code == 1
    assert values["lu_b_worst_um"] == "inf"


# wide-metal spacing

# name, layer, width above, run above, space, narrow line width
RULES = [
    ("m1_wide", (8, 0), 0.30, 1.0, 0.22, 0.20),
    ("m1_wide10", (8, 0), 10.0, 10.0, 0.60, 0.30),
    ("m2_wide", (10, 0), 0.39, 1.0, 0.24, 0.20),
    ("m2_wide10", (10, 0), 10.0, 10.0, 0.60, 0.30),
    ("m3_wide", (30, 0), 0.39, 1.0, 0.24, 0.20),
    ("m3_wide10", (30, 0), 10.0, 10.0, 0.60, 0.30),
    ("m4_wide", (50, 0), 0.39, 1.0, 0.24, 0.20),
    ("m4_wide10", (50, 0), 10.0, 10.0, 0.60, 0.30),
    ("m5_wide", (67, 0), 0.39, 1.0, 0.24, 0.20),
    ("m5_wide10", (67, 0), 10.0, 10.0, 0.60, 0.30),
    ("tm2_wide", (134, 0), 5.0, 50.0, 5.0, 2.0),
]

STEP = 0.005

# label, space offset, run (offset, scale), violation expected
CASES = [
    ("space_inside", -STEP, (0.0, 2.0), True),
    ("space_outside", 0.0, (0.0, 2.0), False),
    ("run_over", -STEP, (STEP, 1.0), True),
    ("run_under", -STEP, (-STEP, 1.0), False),
    ("run_equal", -STEP, (0.0, 1.0), False),
]


def line_pair(rule, gap, run, wide_first, wide_width=None):
    _, layer, width, _, _, narrow = rule
    wide_width = width + 0.01 if wide_width is None else wide_width
    margin = max(1.0, run / 10)
    x0 = 100.0
    wide_length = run + 2 * margin
    if wide_first:
        wide = (layer, (x0, 0.0, x0 + wide_length, wide_width))
        bottom = wide_width + gap
        other = (layer, (x0 + margin, bottom, x0 + margin + run, bottom + narrow))
        return transistor() + [wide, other]
    other = (layer, (x0 + margin, 0.0, x0 + margin + run, narrow))
    bottom = narrow + gap
    wide = (layer, (x0, bottom, x0 + wide_length, bottom + wide_width))
    return transistor() + [other, wide]


@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_first", "narrow_first"])
@pytest.mark.parametrize("label, space_offset, run_change, violates", CASES, ids=[case[0] for case in CASES])
@pytest.mark.parametrize("rule", RULES, ids=[rule[0] for rule in RULES])
def test_wide_spacing(tmp_path, capsys, rule, label, space_offset, run_change, violates, wide_first):
    name, _, _, run, space, _ = rule
    gap = round(space + space_offset, 3)
    length = round(run * run_change[1] + run_change[0], 3)
    path = write(tmp_path / "a.gds", line_pair(rule, gap, length, wide_first))
    code, values, error = check(path, capsys)
    assert code == (1 if violates else 0), error
    assert as_number(values[f"{name}_area_um2"]) > 0
    if length > run:
        assert as_number(values[f"{name}_space_min_um"]) == pytest.approx(gap, abs=1e-6)
    else:
        assert values[f"{name}_space_min_um"] == "none"


@pytest.mark.parametrize("rule", [RULES[0], RULES[2]], ids=["m1_wide", "m2_wide"])
def test_width_equal_to_the_limit_is_not_wide(tmp_path, capsys, rule):
    name, _, width, run, space, _ = rule
    path = write(tmp_path / "a.gds", line_pair(rule, space - STEP, run + 1.0, True, wide_width=width))
    code, values, _ = check(path, capsys)
    assert code == 0
    assert values[f"{name}_area_um2"] == "0.000"
    assert values[f"{name}_space_min_um"] == "none"


def test_two_wide_lines_face_each_other(tmp_path, capsys):
    shapes = transistor() + [
        (METAL1, (100.0, 0.0, 105.0, 0.4)),
        (METAL1, (100.0, 0.6, 105.0, 1.0)),
    ]
    code, values, _ = check(write(tmp_path / "a.gds", shapes), capsys)
    assert code == 1
    assert as_number(values["m1_wide_space_min_um"]) == pytest.approx(0.2)


def test_notch_of_one_shape_counts(tmp_path, capsys):
    shapes = transistor() + [
        (METAL1, (100.0, 0.0, 105.0, 0.4)),
        (METAL1, (100.0, 0.0, 100.2, 1.0)),
        (METAL1, (100.0, 0.6, 105.0, 0.8)),
    ]
    code, values, _ = check(write(tmp_path / "a.gds", shapes), capsys)
    assert code == 1
    assert as_number(values["m1_wide_space_min_um"]) == pytest.approx(0.2)


def test_vertical_lines(tmp_path, capsys):
    shapes = transistor() + [
        (METAL1, (100.0, 0.0, 100.4, 5.0)),
        (METAL1, (100.61, 1.0, 100.81, 4.0)),
    ]
    code, values, _ = check(write(tmp_path / "a.gds", shapes), capsys)
    assert code == 1
    assert as_number(values["m1_wide_space_min_um"]) == pytest.approx(0.21)


def test_inductor_topmetal2_is_not_wide(tmp_path, capsys):
    wide_line = (0.0, 0.0, 120.0, 5.01)
    narrow_line = (10.0, 9.995, 110.0, 11.995)
    shapes = transistor() + [((134, 0), wide_line), ((134, 0), narrow_line)]
    code, values, _ = check(write(tmp_path / "a.gds", shapes), capsys)
    assert code == 1
    assert as_number(values["tm2_wide_space_min_um"]) == pytest.approx(4.985)

    shapes.append(((27, 0), (-1.0, -1.0, 121.0, 6.0)))
    code, values, _ = check(write(tmp_path / "b.gds", shapes), capsys)
    assert code == 0
    assert values["tm2_wide_area_um2"] == "0.000"


def test_layers_without_wide_lines_print_none(tmp_path, capsys):
    code, values, _ = check(write(tmp_path / "a.gds", transistor()), capsys)
    assert code == 0
    for rule in RULES:
        assert values[f"{rule[0]}_area_um2"] == "0.000"
        assert values[f"{rule[0]}_space_min_um"] == "none"
    assert values["violations"] == "0"


# inputs that cannot be checked

def test_empty_library_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    code, _, error = check(path, capsys)
    assert code == 2
    assert "no cell" in error


def test_empty_cell_fails(tmp_path, capsys):
    code, _, error = check(write(tmp_path / "a.gds", []), capsys)
    assert code == 2
    assert "Metal1" in error


def test_unreadable_file_fails(tmp_path, capsys):
    path = tmp_path / "junk.gds"
    path.write_bytes(b"this is not a stream file")
    code, _, error = check(path, capsys)
    assert code == 2
    assert "cannot read" in error


def test_absent_file_fails(tmp_path, capsys):
    code, _, _ = check(tmp_path / "absent.gds", capsys)
    assert code == 2


def test_missing_top_cell_fails(tmp_path, capsys):
    code, _, error = check(write(tmp_path / "a.gds", transistor()), capsys, cell_name="chatrim_core")
    assert code == 2
    assert "chatrim_core" in error


def test_missing_metal1_fails(tmp_path, capsys):
    shapes = [shape for shape in transistor() if shape[0] != METAL1]
    code, _, error = check(write(tmp_path / "a.gds", shapes), capsys)
    assert code == 2
    assert "Metal1" in error


def test_missing_activ_fails(tmp_path, capsys):
    shapes = [shape for shape in transistor() if shape[0] == METAL1]
    code, _, error = check(write(tmp_path / "a.gds", shapes), capsys)
    assert code == 2
    assert "Activ" in error


def test_only_pplus_activ_fails(tmp_path, capsys):
    shapes = [
        (ACTIV, (0.0, 0.0, 1.0, 1.0)),
        (PSD, (-0.5, -0.5, 1.5, 1.5)),
        (METAL1, PAD),
    ]
    code, _, error = check(write(tmp_path / "a.gds", shapes), capsys)
    assert code == 2
    assert "N+" in error


def test_passive_cell_reports_no_latchup(tmp_path, capsys):
    shapes = [
        (ACTIV, (0.0, 0.0, 1.0, 1.0)),
        (PSD, (-0.5, -0.5, 1.5, 1.5)),
        (METAL1, PAD),
    ]
    code, output, _ = check(write(tmp_path / "a.gds", shapes), capsys, "top", "--passive")
    assert code == 0
    assert output["lu_b_worst_um"] == "none"


def test_passive_cell_with_nplus_fails(tmp_path, capsys):
    code, _, error = check(write(tmp_path / "a.gds", transistor()), capsys, "top", "--passive")
    assert code == 2
    assert "passive" in error


def test_slanted_metal_fails(tmp_path, capsys):
    library = gdstk.Library()
    cell = library.new_cell("top")
    for (layer, datatype), (x0, y0, x1, y1) in transistor():
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    cell.add(gdstk.Polygon([(100, 0), (102, 0), (101, 1)], layer=8, datatype=0))
    path = tmp_path / "a.gds"
    library.write_gds(str(path))
    code, _, error = check(path, capsys)
    assert code == 2
    assert "non-Manhattan" in error


def test_command_line(tmp_path):
    good = write(tmp_path / "good.gds", transistor(), cell_name="chatrim_core")
    result = subprocess.run([sys.executable, str(SCRIPT), str(good), "--cell", "chatrim_core"],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert "lu_b_worst_um = 2.000" in result.stdout
    assert "m1_wide_space_min_um = none" in result.stdout

    bad = write(tmp_path / "bad.gds", tie_and_nplus(20.1), cell_name="chatrim_core")
    result = subprocess.run([sys.executable, str(SCRIPT), str(bad), "--cell", "chatrim_core"],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "violation: LU.b" in result.stderr
