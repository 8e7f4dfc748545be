import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet_figures as datasheet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


def table_rows(text):
    lines = text.splitlines()
    rows, current = {}, None
    for line in lines:
        if line.startswith("   * - "):
            current = [line[7:]]
            rows[current[0]] = current
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
    return rows


@pytest.mark.parametrize("name", ["values.csv", "values_reversed.csv"])
def test_characteristics_take_min_typ_max_in_either_order(name):
    rows = table_rows(datasheet.characteristics_table(datasheet.read_values(os.path.join(CASES, name))))
    gain = rows["Open-loop DC gain"]
    assert gain[2:5] == ["10", "10", "18"]
    assert gain[6] == "9"
    trimmed = rows["Offset after trim"]
    assert trimmed[2:5] == ["-0.3", "-", "0.27"]
    assert trimmed[6] == "tt"
    sigma = rows["Offset before trim, sigma"]
    assert sigma[2:5] == ["1", "1.1", "1.3"]
    negative = rows["Trim range, negative"]
    assert negative[2] == "-15.9" and negative[4] == "-14"
    standby = rows["Power-down current"]
    assert standby[2:5] == ["0.01", "0.01", "0.09"]
    wake = rows["Wake-up time"]
    assert wake[2:5] == ["0.4", "0.4", "0.8"]


def write_noise_logs(spec, scale):
    for index, corner in enumerate(datasheet.CORNERS):
        folder = spec / "noise" / corner
        folder.mkdir(parents=True)
        lines = [f"input_noise_nv = {10 + index}"]
        lines += [f"noise_{group}_nv = {scale * (position + 1)}" for position, (group, _) in
                  enumerate(datasheet.NOISE_GROUPS)]
        (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_noise_table_reads_every_group_at_every_corner(tmp_path):
    write_noise_logs(tmp_path, 0.5)
    rows = table_rows(datasheet.noise_table(str(tmp_path)))
    assert rows["ss_hot"][1] == "12"
    assert rows["tt"][2:5] == ["0.5", "1", "1.5"]
    assert len(rows["fs_hot"]) == 2 + len(datasheet.NOISE_GROUPS)


def test_noise_table_fails_without_a_corner(tmp_path):
    write_noise_logs(tmp_path, 0.5)
    os.remove(tmp_path / "noise" / "ff_hot" / "post.log")
    with pytest.raises(datasheet.measure.MeasureError):
        datasheet.noise_table(str(tmp_path))


def test_garbled_values_fail():
    with pytest.raises(datasheet.PlotError):
        datasheet.read_values(os.path.join(CASES, "values_garbled.csv"))


def test_missing_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndc_gain,tt,65,dB,schematic\n")
    with pytest.raises(datasheet.PlotError):
        datasheet.characteristics_table(datasheet.read_values(str(path)))


def test_codes_are_read_with_both_zero_codes():
    rows = datasheet.read_codes(os.path.join(CASES, "codes.txt"))
    by_code = {(sign, magnitude): offset for sign, magnitude, offset in rows}
    assert by_code[(0, 0)] == pytest.approx(0.625)
    assert by_code[(1, 0)] == pytest.approx(-0.025)


def test_short_code_table_fails():
    with pytest.raises(datasheet.PlotError):
        datasheet.read_codes(os.path.join(CASES, "codes_short.txt"))


@pytest.mark.parametrize("corner", ["garbled", "short", "absent"])
def test_model_log_garbled_short_or_missing_fails(corner):
    with pytest.raises(datasheet.measure.MeasureError):
        datasheet.model_figures(os.path.join(CASES, "spec"), corner)


@pytest.mark.parametrize("name", ["values.csv", "values_reversed.csv"])
def test_power_down_table_takes_each_corner(name):
    rows = table_rows(datasheet.power_down_table(datasheet.read_values(os.path.join(CASES, name))))
    assert rows["tt"][1:] == ["0.01", "0.4"]
    assert rows["fs_hot"][1:] == ["0.09", "0.8"]


def test_power_down_table_fails_without_wake(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npd_current,tt,0.01,uA,schematic\n")
    with pytest.raises(datasheet.PlotError):
        datasheet.power_down_table(datasheet.read_values(str(path)))


def write_view_logs(spec, samples):
    for index, corner in enumerate(datasheet.CORNERS):
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        lines = [f"{mine} = {10 + index}\n{theirs} = {20 + index}" for mine, theirs, _ in datasheet.VIEW_FIGURES]
        if corner == "tt":
            lines += [f"{mine} = 1.5\n{theirs} = 2.5" for mine, theirs, _ in datasheet.VIEW_TYPICAL]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    for sample in samples:
        folder = spec / "vamodel_codes" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        lines = [f"{name} = {sample}" for name in datasheet.CODES_FIGURES]
        (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_views_table_reads_every_corner_and_sample_in_order(tmp_path):
    write_view_logs(tmp_path, [10, 2, 1])
    text = datasheet.views_table(str(tmp_path))
    rows = table_rows(text)
    assert rows["ss_cold"][1] == "11 / 21"
    assert rows["noise at 1 MHz (nV/rtHz)"][1:] == ["1.5", "2.5"]
    samples = [line[7:] for line in text.splitlines() if line.startswith("   * - ") and line[7:] in ("1", "2", "10")]
    assert samples == ["1", "2", "10"]
    assert rows["10"][2:4] == ["+10", "+10"]


def test_views_table_fails_without_the_codes_bench(tmp_path):
    write_view_logs(tmp_path, [])
    with pytest.raises(datasheet.PlotError):
        datasheet.views_table(str(tmp_path))


def test_views_table_fails_without_a_corner(tmp_path):
    write_view_logs(tmp_path, [1])
    os.remove(tmp_path / "model" / "ff_hot" / "command.log")
    with pytest.raises(datasheet.measure.MeasureError):
        datasheet.views_table(str(tmp_path))
