import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "measure_pd")
VDD = 1.2


def write_table(path, columns):
    names = list(columns)
    data = np.array([np.asarray(columns[name], dtype=float) for name in names]).T
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found.setdefault(name, []).append(value)
    return found


def ramp(time, points):
    """Piecewise-linear waveform through (time, value) points."""
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


# pd_current

def uneven_time(stop):
    """Solver-like steps: dense after the start, sparse later."""
    return np.unique(np.concatenate((np.linspace(0, 5e-6, 2001), np.linspace(5e-6, stop, 51))))


def pd_table(current, stop=40e-6):
    time = uneven_time(stop)
    supply = ramp(time, [(0, 0), (2e-6, VDD), (stop, VDD)])
    # a charging spike at power-up, well before the window
    spike = 5e-6 * np.exp(-time / 0.2e-6)
    return {"time": time, "supply": spike + current, "v(vdd)": supply, "v(pd)": supply.copy(),
            "v(ibias)": supply.copy()}


def test_window_average_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 2.0, 10.0])
    value = 3.0 * time
    # a ramp averages to its middle, where a plain mean of these samples gives 8.7
    assert measure.window_average(time, value, 0.0, 10.0) == pytest.approx(15.0)
    assert measure.window_average(time, value, 2.0, 6.0) == pytest.approx(12.0)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, time, 0.5, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, time, 0.8, 0.2)


def test_pd_current_in_microamps(tmp_path, capsys):
    write_table(tmp_path / "pd_current", pd_table(0.35e-6))
    measure.bench_pd_current(str(tmp_path), 20e-6, 40e-6)
    found = figures(capsys.readouterr().out)
    assert found["pd_current_ua"] == ["0.35"]
    assert found["ibias_pin_v"] == ["1.2"]


def test_pd_current_drawn_into_the_supply_fails(tmp_path):
    table = pd_table(0.0)
    table["supply"] = -table["supply"] - 0.35e-6
    write_table(tmp_path / "pd_current", table)
    with pytest.raises(measure.MeasureError):
        measure.bench_pd_current(str(tmp_path), 20e-6, 40e-6)


def test_pd_current_with_pd_low_in_the_window_fails(tmp_path):
    table = pd_table(0.35e-6)
    table["v(pd)"] = np.where(table["time"] > 30e-6, 0.0, table["v(pd)"])
    write_table(tmp_path / "pd_current", table)
    with pytest.raises(measure.MeasureError):
        measure.bench_pd_current(str(tmp_path), 20e-6, 40e-6)


def test_pd_current_beyond_the_run_fails(tmp_path):
    write_table(tmp_path / "pd_current", pd_table(0.35e-6, stop=30e-6))
    with pytest.raises(measure.MeasureError):
        measure.bench_pd_current(str(tmp_path), 20e-6, 40e-6)


def test_pd_current_without_the_pin_fails(tmp_path):
    table = pd_table(0.35e-6)
    del table["v(ibias)"]
    write_table(tmp_path / "pd_current", table)
    with pytest.raises(measure.MeasureError):
        measure.bench_pd_current(str(tmp_path), 20e-6, 40e-6)


def test_pd_current_garbled_table_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "pd_current_garbled"), tmp_path / "pd_current")
    with pytest.raises(measure.MeasureError):
        measure.bench_pd_current(str(tmp_path), 20e-6, 30e-6)


# wake

def wake_table(final, tau, fall=10e-6, stop=22e-6):
    time = np.unique(np.concatenate((np.linspace(0, stop, 2201), fall + np.linspace(0, 5e-6, 5001))))
    supply = ramp(time, [(0, 0), (2e-6, VDD), (stop, VDD)])
    pd = ramp(time, [(0, 0), (2e-6, VDD), (fall, VDD), (fall + 1e-9, 0), (stop, 0)])
    after = np.clip(time - fall, 0, None)
    out = np.where(time > fall, final * (1 - np.exp(-after / tau)), 0.0)
    return {"time": time, "v(out)": out, "v(pd)": pd, "v(vdd)": supply}


def test_falling_edge_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    pd = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert measure.falling_edge(time, pd, np.full(5, 1.2)) == pytest.approx(2.5)


def test_wake_of_an_exponential():
    table = wake_table(0.2, 100e-9)
    wake = measure.wake_time(table["time"], table["v(out)"], table["v(pd)"], table["v(vdd)"], 1e-3)
    assert wake == pytest.approx(100e-9 * math.log(1000), rel=0.02)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_wake_takes_the_slower_input_in_both_orders(tmp_path, capsys, order):
    write_table(tmp_path / f"wake_{order[0]}", wake_table(0.2, 300e-9))
    write_table(tmp_path / f"wake_{order[1]}", wake_table(0.8, 100e-9))
    measure.bench_wake(str(tmp_path), ["a", "b"], 1e-3)
    found = figures(capsys.readouterr().out)
    assert float(found["wake_us"][0]) == pytest.approx(0.3 * math.log(1000), rel=0.02)


def test_wake_with_out_not_held_low_fails():
    table = wake_table(0.2, 100e-9)
    out = table["v(out)"] + 0.1
    with pytest.raises(measure.MeasureError):
        measure.wake_time(table["time"], out, table["v(pd)"], table["v(vdd)"], 1e-3)


def test_wake_without_a_pd_edge_fails():
    table = wake_table(0.2, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake_time(table["time"], table["v(out)"], table["v(vdd)"], table["v(vdd)"], 1e-3)


def test_wake_that_never_settles_fails():
    table = wake_table(0.2, 100e-9)
    out = table["v(out)"] + 0.002 * np.sin(2 * math.pi * 1e6 * table["time"]) * (table["time"] > 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_time(table["time"], out, table["v(pd)"], table["v(vdd)"], 1e-3)


def test_wake_that_never_rises_fails():
    table = wake_table(0.2, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake_time(table["time"], 0.0 * table["v(out)"], table["v(pd)"], table["v(vdd)"], 1e-3)


def test_wake_without_pd_column_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "wake_50mv_no_pd"), tmp_path / "wake_50mv")
    with pytest.raises(measure.MeasureError):
        measure.bench_wake(str(tmp_path), ["50mv"], 1e-3)


def test_wake_with_a_run_missing_fails(tmp_path):
    write_table(tmp_path / "wake_50mv", wake_table(0.2, 100e-9))
    with pytest.raises(measure.MeasureError):
        measure.bench_wake(str(tmp_path), ["50mv", "200mv"], 1e-3)


# mode change, with the deck's timing

ALONE = (178e-6, 182e-6)
TRIMMING = (218e-6, 222e-6)
CODES = [189e-6, 320e-6, 475e-6]
WHEN = 190.9e-6


def code_bits(code):
    magnitude = abs(int(code))
    bits = {"sign": VDD * (math.copysign(1.0, code) < 0)}
    for bit in range(5):
        bits[f"bit{bit}"] = VDD * ((magnitude >> bit) & 1)
    return bits


def modechange_table(first=-5.0, disturbed=-24.0, after=-5.0, alone=20e-9, trimming=35e-9, error=2e-3, tau=100e-9):
    # 1 ns steps around the fall of the mission-mode pulse, for the recovery
    fine = 183e-6 + np.linspace(-0.1e-6, 2e-6, 2101)
    time = np.unique(np.concatenate((np.arange(0, 476.05e-6, 0.1e-6), fine)))
    supply = np.full_like(time, VDD)
    trim = np.where(((time > 31e-6) & (time < 171e-6)) | ((time > 191e-6) & (time < 331e-6)) | (time > 351e-6),
                    VDD, 0.0)
    done = np.where(((time > 151e-6) & (time < 191e-6)) | ((time > 311e-6) & (time < 351e-6)) | (time > 471e-6),
                    VDD, 0.0)
    pd = np.where(((time > 175e-6) & (time < 183e-6)) | ((time > 215e-6) & (time < 255e-6)), VDD, 0.0)
    current = np.where(time < 200e-6, alone, trimming) * (pd > 0) + 0.8e-3 * (pd == 0)
    inp = np.full_like(time, 0.125)
    after_fall = np.clip(time - 183e-6, 0, None)
    out = np.where((time > 175e-6) & (time < 183e-6), 0.0, 0.5 + error)
    out = np.where(time >= 183e-6, (0.5 + error) * (1 - np.exp(-after_fall / tau)), out)
    out = np.where(time > 191e-6, 0.5, out)
    table = {"time": time, "trim": trim, "done": done, "supply": current, "v(vdd)": supply, "v(pd)": pd,
             "v(inp)": inp, "v(out)": out}
    for name in ["sign", "bit4", "bit3", "bit2", "bit1", "bit0"]:
        table[name] = np.zeros_like(time)
    for code, start, stop in ((first, 151e-6, 191e-6), (disturbed, 311e-6, 351e-6), (after, 471e-6, 477e-6)):
        inside = (time > start) & (time < stop)
        for name, level in code_bits(code).items():
            table[name][inside] = level
    return table


def run_modechange(folder, table, codes=CODES):
    write_table(folder / "modechange", table)
    measure.bench_modechange(str(folder), ALONE, TRIMMING, codes, WHEN, VDD)


def test_modechange_figures(tmp_path, capsys):
    run_modechange(tmp_path, modechange_table())
    found = figures(capsys.readouterr().out)
    assert found["code_first"] == ["-5"]
    assert found["kept_bits_first"] == ["2"]
    assert found["code_in_pd"] == ["-24"]
    assert found["code_after_wake"] == ["-5"]
    assert found["codes_differ"] == ["0"]
    assert found["pd_current_alone_ua"] == ["0.02"]
    assert found["pd_current_trimming_ua"] == ["0.035"]
    assert found["pd_trim_extra_ua"] == ["0.015"]
    assert found["recovery_error_mv"] == ["2"]
    assert float(found["recovery_us"][0]) == pytest.approx(0.1 * math.log(1000), rel=0.02)


def test_modechange_current_difference_keeps_its_sign(tmp_path, capsys):
    run_modechange(tmp_path, modechange_table(alone=35e-9, trimming=20e-9))
    assert figures(capsys.readouterr().out)["pd_trim_extra_ua"] == ["-0.015"]


def test_modechange_error_below_the_ideal_output(tmp_path, capsys):
    run_modechange(tmp_path, modechange_table(error=-3e-3))
    assert figures(capsys.readouterr().out)["recovery_error_mv"] == ["3"]


@pytest.mark.parametrize("first, after", [(-5.0, 5.0), (5.0, -5.0), (-0.0, 0.0), (0.0, -0.0), (5.0, 4.0), (4.0, 5.0)])
def test_modechange_codes_that_differ(tmp_path, capsys, first, after):
    run_modechange(tmp_path, modechange_table(first=first, after=after))
    assert figures(capsys.readouterr().out)["codes_differ"] == ["1"]


def test_modechange_equal_zero_codes(tmp_path, capsys):
    run_modechange(tmp_path, modechange_table(first=-0.0, disturbed=-24.0, after=-0.0))
    found = figures(capsys.readouterr().out)
    assert found["code_first"] == ["-0"]
    assert found["codes_differ"] == ["0"]


@pytest.mark.parametrize("code, bits", [(3.0, 2), (-3.0, 2), (-24.0, 2), (16.0, 1), (-0.0, 0), (31.0, 5)])
def test_kept_bits(code, bits):
    assert measure.kept_bits(code) == bits


@pytest.mark.parametrize("code", [2.5, 32.0, -40.0])
def test_kept_bits_of_no_code_fails(code):
    with pytest.raises(measure.MeasureError):
        measure.kept_bits(code)


def test_modechange_code_read_before_done_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        run_modechange(tmp_path, modechange_table(), codes=[189e-6, 320e-6, 465e-6])


def test_modechange_with_two_code_times_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        run_modechange(tmp_path, modechange_table(), codes=CODES[:2])


def test_modechange_without_trim_en_in_the_search_window_fails(tmp_path):
    table = modechange_table()
    table["trim"] = np.where((table["time"] > 200e-6) & (table["time"] < 230e-6), 0.0, table["trim"])
    with pytest.raises(measure.MeasureError):
        run_modechange(tmp_path, table)


def test_modechange_with_trim_en_in_the_mission_window_fails(tmp_path):
    table = modechange_table()
    table["trim"] = np.where((table["time"] > 180e-6) & (table["time"] < 181e-6), VDD, table["trim"])
    with pytest.raises(measure.MeasureError):
        run_modechange(tmp_path, table)


def test_modechange_without_the_mission_pulse_fails(tmp_path):
    table = modechange_table()
    table["v(pd)"] = np.where(table["time"] < 200e-6, 0.0, table["v(pd)"])
    with pytest.raises(measure.MeasureError):
        run_modechange(tmp_path, table)


def test_modechange_without_out_fails(tmp_path):
    table = modechange_table()
    del table["v(out)"]
    with pytest.raises(measure.MeasureError):
        run_modechange(tmp_path, table)


# command line

def test_command_line_fails_on_an_empty_folder(tmp_path):
    assert measure.main(["pd_current", "--folder", str(tmp_path), "--start", "20e-6", "--stop", "40e-6"]) == 1
    assert measure.main(["wake", "--folder", str(tmp_path), "--runs", "50mv,200mv"]) == 1
    assert measure.main(["modechange", "--folder", str(tmp_path), "--vdd", "1.2", "--alone", "178e-6:182e-6",
                         "--trimming", "218e-6:222e-6", "--codes", "189e-6,320e-6,475e-6"]) == 1


def test_command_line_modechange_needs_a_supply_and_whole_windows(tmp_path):
    write_table(tmp_path / "modechange", modechange_table())
    arguments = ["modechange", "--folder", str(tmp_path), "--alone", "178e-6:182e-6",
                 "--trimming", "218e-6:222e-6", "--codes", "189e-6,320e-6,475e-6", "--when", "190.9e-6"]
    assert measure.main(arguments + ["--vdd", "1.2"]) == 0
    assert measure.main(arguments + ["--vdd", "0"]) == 1
    broken = [argument.replace("178e-6:182e-6", "178e-6") for argument in arguments]
    assert measure.main(broken + ["--vdd", "1.2"]) == 1
