import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "views"), os.path.join(ROOT, "benches"), os.path.join(ROOT, "model")]

import measure  # noqa: E402
import vamodel_codes as codes  # noqa: E402
from model_bench import BenchError  # noqa: E402



# code distance

@pytest.mark.parametrize("first, second, distance", [
    (3.0, 4.0, 1.0), (4.0, 3.0, 1.0), (0.0, -0.0, 1.0), (-0.0, 0.0, 1.0), (1.0, -1.0, 3.0),
    (-1.0, 1.0, 3.0), (-5.0, -5.0, 0.0), (31.0, -31.0, 63.0), (2.0, 4.0, 2.0),
])
def test_code_distance(first, second, distance):
    assert codes.code_distance(first, second) == distance


@pytest.mark.parametrize("code", [32.0, 1.5, float("nan")])
def test_code_distance_rejects_a_non_code(code):
    with pytest.raises(measure.MeasureError):
        codes.code_distance(code, 0.0)


# output errors

def test_output_errors_read_out_against_four_times_the_input():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    table = {"time": time, "v(out)": np.array([0.0, 0.502, 0.199, 0.797])}
    errors = codes.output_errors(table, [(1.0, 0.125), (2.0, 0.05), (3.0, 0.2)])
    assert errors == pytest.approx([2e-3, -1e-3, -3e-3])


def test_error_difference_takes_the_largest_in_both_orders():
    model, transistors = [1e-3, -2e-3, 0.5e-3], [0.8e-3, 1e-3, 0.4e-3]
    assert codes.error_difference(model, transistors) == pytest.approx(3e-3)
    assert codes.error_difference(transistors, model) == pytest.approx(3e-3)


def test_error_difference_needs_matching_levels():
    with pytest.raises(measure.MeasureError):
        codes.error_difference([1e-3], [1e-3, 2e-3])
    with pytest.raises(measure.MeasureError):
        codes.error_difference([], [])


def test_mismatch_flag():
    assert codes.mismatched(1.0, 1.0) == 0
    assert codes.mismatched(2.0, 0.1) == 1
    assert codes.mismatched(0.0, 1.2) == 1


def test_missing_card_fails(tmp_path):
    with pytest.raises(BenchError):
        codes.run(str(tmp_path), str(tmp_path / "header"), str(tmp_path / "netlist"), "nocorner", 1.2)


def test_bench_exits_non_zero_without_its_card(tmp_path):
    assert codes.main(["--folder", str(tmp_path), "--header", str(tmp_path / "header"),
                       "--netlist", str(tmp_path / "netlist"), "--corner", "nocorner", "--vdd", "1.2"]) == 1


def test_divider_legs_keep_the_total_and_set_the_ratio():
    upper, lower = codes.divider_legs(8000.0, 0.2525)
    assert upper + lower == pytest.approx(8000.0)
    assert lower / (upper + lower) == pytest.approx(0.2525)
    assert upper == pytest.approx(5980.0)


@pytest.mark.parametrize("total, ratio", [(8000.0, 0.0), (8000.0, 1.0), (8000.0, -0.25), (0.0, 0.25)])
def test_divider_legs_of_an_impossible_divider_fail(total, ratio):
    with pytest.raises(BenchError):
        codes.divider_legs(total, ratio)
