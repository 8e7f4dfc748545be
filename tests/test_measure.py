import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import netlist  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "measure")


def write_table(path, columns):
    names = []
    data = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in np.array(data).T:
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def frequencies():
    return np.logspace(1, 10, 181)


# tables

def test_complex_columns_are_split(tmp_path):
    path = tmp_path / "t"
    write_table(path, {"frequency": [1.0, 2.0], "gain": np.array([1 + 2j, 3 - 4j])})
    table = measure.read_table(str(path), ["frequency", "gain.re", "gain.im"])
    assert list(measure.complex_column(table, "gain")) == [1 + 2j, 3 - 4j]


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent"), ["time"])


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "garbled_table.txt"), ["frequency"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "t"
    write_table(path, {"time": [0.0, 1.0], "out": [0.0, 1.0]})
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["time", "v(out)"])


def test_nan_in_table_fails(tmp_path):
    path = tmp_path / "t"
    write_table(path, {"time": [0.0, 1.0], "out": [0.0, float("nan")]})
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["time", "out"])


# open loop

def test_single_pole_gain_and_unity_frequency():
    freq = frequencies()
    gain = 1000.0 / (1 + 1j * freq / 50e3)
    gain_db, ugf = measure.openloop(freq, gain)
    assert gain_db == pytest.approx(60.0, abs=0.01)
    assert ugf == pytest.approx(50e6, rel=0.01)


def test_inverted_gain_fails():
    freq = frequencies()
    with pytest.raises(measure.MeasureError):
        measure.openloop(freq, -1000.0 / (1 + 1j * freq / 50e3))


def test_gain_that_never_crosses_fails():
    freq = np.logspace(1, 5, 41)
    with pytest.raises(measure.MeasureError):
        measure.openloop(freq, 1000.0 / (1 + 1j * freq / 50e3))


def write_margins(folder, margins):
    lines = [f"{name}_{run} = {value}" for (name, run), value in margins.items()]
    (folder / "run.log").write_text("\n".join(["openloop run"] + lines) + "\n")


def test_openloop_bench_takes_the_worst_run(tmp_path, capsys):
    freq = frequencies()
    for run, (gain, pole) in {"a": (2000.0, 50e3), "b": (1000.0, 40e3)}.items():
        write_table(tmp_path / f"openloop_{run}", {"frequency": freq, "gain": gain / (1 + 1j * freq / pole)})
    write_margins(tmp_path, {("fold_margin", "a"): 0.12, ("fold_margin", "b"): -0.03,
                             ("fold_top_margin", "a"): 0.04, ("fold_top_margin", "b"): 0.2})
    measure.bench_openloop(str(tmp_path), ["a", "b"])
    measure.bench_openloop(str(tmp_path), ["b", "a"])
    out = capsys.readouterr().out.splitlines()
    assert out.count("dc_gain_db = 60") == 2
    ugf = [float(line.split("=")[1]) for line in out if line.startswith("ugf_mhz =")]
    assert ugf == [pytest.approx(40.0, rel=0.01)] * 2
    assert out.count("fold_margin = -0.03") == 2
    assert out.count("fold_top_margin = 0.04") == 2


def test_openloop_bench_without_a_margin_fails(tmp_path):
    freq = frequencies()
    write_table(tmp_path / "openloop_a", {"frequency": freq, "gain": 1000.0 / (1 + 1j * freq / 50e3)})
    write_margins(tmp_path, {("fold_margin", "a"): 0.12})
    with pytest.raises(measure.MeasureError):
        measure.bench_openloop(str(tmp_path), ["a"])


# loop

def two_pole_loop(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def expected_margin(gain, first, second):
    freq = np.logspace(1, 11, 200001)
    loop = two_pole_loop(freq, gain, first, second)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + math.degrees(np.angle(loop[index])), freq[index]


def test_phase_margin_of_two_pole_loop():
    freq = frequencies()
    margin, unity = measure.phase_margin(freq, two_pole_loop(freq, 250.0, 80e3, 40e6))
    margin_ref, unity_ref = expected_margin(250.0, 80e3, 40e6)
    assert margin == pytest.approx(margin_ref, abs=0.5)
    assert 40 < margin < 70
    assert unity == pytest.approx(unity_ref, rel=0.01)


def test_phase_margin_of_positive_feedback_fails():
    freq = frequencies()
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -two_pole_loop(freq, 250.0, 80e3, 40e6))


def three_pole_loop(freq, gain, pole):
    return gain / (1 + 1j * freq / pole) ** 3


def test_gain_margin_of_three_equal_poles():
    # each pole turns 60 deg at sqrt(3) times its frequency, where |T| is gain / 8
    freq = frequencies()
    margin, inversion = measure.gain_margin(freq, three_pole_loop(freq, 2.0, 1e6))
    assert margin == pytest.approx(20 * math.log10(4.0), abs=0.05)
    assert inversion == pytest.approx(math.sqrt(3) * 1e6, rel=0.01)


def test_gain_margin_counts_every_inversion():
    # phase through -180 deg at points 30, 34 and 38, then -540 deg at point 74, where a peak lifts T to -12 dB
    freq = np.logspace(1, 10, 91)
    phase = np.interp(np.arange(91), [0, 32, 36, 76, 90], [0, -200, -160, -560, -600])
    magnitude = np.interp(np.arange(91), [0, 30, 34, 38, 60, 74, 90], [40, -20, -25, -30, -60, -12, -80])
    loop = 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))
    margin, where = measure.gain_margin(freq, loop)
    assert margin == pytest.approx(12.0, abs=0.01)
    assert where == pytest.approx(freq[74], rel=1e-6)


def test_gain_margin_of_an_unstable_loop_is_negative():
    freq = frequencies()
    margin, _ = measure.gain_margin(freq, three_pole_loop(freq, 16.0, 1e6))
    assert margin == pytest.approx(-20 * math.log10(2.0), abs=0.05)


def test_gain_margin_of_positive_feedback_fails():
    freq = frequencies()
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(freq, -three_pole_loop(freq, 2.0, 1e6))


def test_gain_margin_without_phase_crossing_fails():
    freq = frequencies()
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(freq, two_pole_loop(freq, 250.0, 80e3, 40e6))


def write_loop_run(folder, run, loop):
    # both injections read 2 T + 1, from which Tian's formula gives back T
    freq = frequencies()
    write_table(folder / f"loop_v_{run}", {"frequency": freq, "vf": -(2 * loop + 1), "vb": np.ones_like(loop)})
    write_table(folder / f"loop_i_{run}", {"frequency": freq, "if": -(2 * loop + 1), "ib": np.ones_like(loop)})


@pytest.mark.parametrize("low, high", [(2.0, 4.0), (4.0, 2.0)])
def test_loop_bench_takes_the_smaller_gain_margin_in_both_orders(tmp_path, capsys, low, high):
    freq = frequencies()
    write_loop_run(tmp_path, "50mv", three_pole_loop(freq, low, 1e6))
    write_loop_run(tmp_path, "200mv", three_pole_loop(freq, high, 1e6))
    measure.bench_loop(str(tmp_path), ["50mv", "200mv"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["gain_margin_db"]) == pytest.approx(20 * math.log10(2.0), abs=0.05)


def test_loop_bench_with_a_missing_run_fails(tmp_path):
    freq = frequencies()
    write_loop_run(tmp_path, "50mv", three_pole_loop(freq, 2.0, 1e6))
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(str(tmp_path), ["50mv", "200mv"])


def test_tian_recovers_loaded_loop_gain():
    freq = frequencies()
    gain = two_pole_loop(freq, 250.0, 80e3, 40e6)
    forward = 4.5e3 + 0j * freq
    back = 1.0 / (1j * 2 * math.pi * freq * 2e-12)
    # voltage injection: v_back = v_forward + 1, v_forward = -gain v_back - forward i, i = v_back / back
    v_back = 1.0 / (1 + gain + forward / back)
    v_forward = v_back - 1.0
    # current injection of 1 A into the joined node of voltage v
    v = 1.0 / ((1 + gain) / forward + 1 / back)
    i_forward = -(1 + gain) * v / forward
    i_back = v / back
    loop = measure.tian_loop_gain((v_forward, v_back), (i_forward, i_back))
    assert np.allclose(loop, gain * back / (back + forward), rtol=1e-9)


# step

def exponential_step(time, edge, start, stop, tau):
    value = np.full_like(time, start)
    after = time >= edge
    value[after] = stop + (start - stop) * np.exp(-(time[after] - edge) / tau)
    return value


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 2e-6, 20001)
    value = exponential_step(time, 1e-6, 0.3, 0.7, 10e-9)
    settle = measure.settling_time(time, value, 1e-6, 2e-6, 0.4e-3)
    assert settle == pytest.approx(10e-9 * math.log(1000), rel=0.02)


def test_settling_never_settled_fails():
    time = np.linspace(0, 2e-6, 2001)
    value = exponential_step(time, 1e-6, 0.3, 0.7, 10e-9) + 0.01 * np.sin(2 * math.pi * 20e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, 1e-6, 2e-6, 0.4e-3)


def test_step_bench_takes_the_slower_edge_in_both_orders(tmp_path, capsys):
    time = np.linspace(0, 2e-6, 20001)
    for fast, slow in ((5e-9, 12e-9), (12e-9, 5e-9)):
        value = np.where(time < 1.5e-6, exponential_step(time, 1e-6, 0.3, 0.7, fast),
                         exponential_step(time, 1.5e-6, 0.7, 0.3, slow))
        write_table(tmp_path / "step", {"time": time, "v(out)": value})
        measure.bench_step(str(tmp_path), [1e-6, 1.5e-6], 2e-6, 0.4e-3)
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("settle_ns =")]
    assert [float(line.split("=")[1]) for line in lines] == [pytest.approx(12 * math.log(1000), rel=0.02)] * 2


def test_overshoot_of_a_ringing_step_on_both_edges(tmp_path, capsys):
    # a step to its final value with a decaying ring, 10 mV up on the rising edge and 4 mV down on the falling
    time = np.linspace(0, 2e-6, 20001)
    ring = lambda edge: np.exp(-(time - edge) / 20e-9) * np.sin(2 * math.pi * 25e6 * (time - edge))
    value = np.where(time <= 1e-6, 0.2, np.where(time <= 1.5e-6, 0.8 + 0.01 * ring(1e-6), 0.2 - 0.004 * ring(1.5e-6)))
    write_table(tmp_path / "fullstep", {"time": time, "v(out)": value})
    measure.bench_step(str(tmp_path), [1e-6, 1.5e-6], 2e-6, 0.6e-3, "fullstep")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    peak = max(math.exp(-t / 20e-9) * math.sin(2 * math.pi * 25e6 * t) for t in np.linspace(0, 40e-9, 4001))
    assert float(figures["overshoot_mv_0"]) == pytest.approx(10 * peak, rel=0.02)
    assert float(figures["overshoot_mv_1"]) == pytest.approx(4 * peak, rel=0.02)
    assert float(figures["overshoot_mv"]) == pytest.approx(10 * peak, rel=0.02)


def test_overshoot_of_a_clean_step_is_small():
    time = np.linspace(0, 2e-6, 20001)
    for start, stop in ((0.2, 0.8), (0.8, 0.2)):
        value = exponential_step(time, 1e-6, start, stop, 5e-9)
        assert measure.overshoot(time, value, 1e-6, 1.5e-6) < 1e-9


def test_overshoot_without_a_step_fails():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(time, np.full_like(time, 0.5), 1e-6, 1.5e-6)


# pretrim

def test_pretrim_figures():
    offset, range_pos, range_neg, per_range = measure.pretrim(1.25, 0.75, 19.0, -16.0)
    assert offset == pytest.approx(1.0)
    assert range_pos == pytest.approx(18.0)
    assert range_neg == pytest.approx(-17.0)
    assert per_range == pytest.approx(1.0 / 17.0)


def test_pretrim_uses_the_smaller_range_in_both_orders():
    assert measure.pretrim(0.0, 0.0, 10.0, -20.0)[3] == 0.0
    assert measure.pretrim(1.0, 1.0, 11.0, -19.0)[3] == pytest.approx(0.1)
    assert measure.pretrim(1.0, 1.0, 21.0, -9.0)[3] == pytest.approx(0.1)


def test_pretrim_swapped_sign_fails():
    with pytest.raises(measure.MeasureError):
        measure.pretrim(1.0, 1.0, -16.0, 19.0)


def test_pretrim_bench_reads_the_log(tmp_path, capsys):
    with open(os.path.join(CASES, "pretrim_run.log")) as source:
        (tmp_path / "run.log").write_text(source.read())
    measure.bench_pretrim(str(tmp_path))
    out = capsys.readouterr().out
    assert "offset_mv = 1\n" in out
    assert "range_neg_mv = -17\n" in out


def test_pretrim_missing_value_fails(tmp_path):
    with open(os.path.join(CASES, "pretrim_missing.log")) as source:
        (tmp_path / "run.log").write_text(source.read())
    with pytest.raises(measure.MeasureError):
        measure.bench_pretrim(str(tmp_path))


def test_figure_printed_twice_fails(tmp_path):
    (tmp_path / "run.log").write_text("a = 1\na = 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_figures(str(tmp_path / "run.log"), ["a"])


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("a = high\n")
    with pytest.raises(measure.MeasureError):
        measure.read_figures(str(tmp_path / "run.log"), ["a"])


# trim and function

def trim_table(code, vdd=1.2, trim_falls=True, negative=None):
    time = np.linspace(0, 300e-6, 3001)
    trim = np.where((time > 31e-6) & ((time < 251e-6) | (not trim_falls)), vdd, 0.0)
    done = np.where(time > 151e-6, vdd, 0.0)
    table = {"time": time, "trim": trim, "done": done}
    magnitude = abs(code)
    negative = code < 0 if negative is None else negative
    table["sign"] = np.where(time > 151e-6, vdd * negative, 0.0)
    for bit in range(5):
        table[f"bit{bit}"] = np.where(time > 151e-6, vdd * ((magnitude >> bit) & 1), 0.0)
    return table


@pytest.mark.parametrize("code", [0, 1, 5, -12, 31, -31])
def test_trim_code(code):
    assert measure.trim_code(trim_table(code), 265e-6, 1.2) == code


def test_trim_code_keeps_the_sign_of_zero(capsys):
    negative = measure.trim_code(trim_table(0, negative=True), 265e-6, 1.2)
    positive = measure.trim_code(trim_table(0, negative=False), 265e-6, 1.2)
    assert math.copysign(1.0, negative) == -1.0
    assert math.copysign(1.0, positive) == 1.0
    assert f"{negative:g}" == "-0"


def test_trim_code_before_done_fails():
    with pytest.raises(measure.MeasureError):
        measure.trim_code(trim_table(5), 100e-6, 1.2)


def test_trim_code_still_in_trim_mode_fails():
    with pytest.raises(measure.MeasureError):
        measure.trim_code(trim_table(5, trim_falls=False), 265e-6, 1.2)


def test_trim_bench_offset(tmp_path, capsys):
    table = trim_table(-3)
    table["v(inp)"] = np.full_like(table["time"], 0.125)
    table["inm"] = np.full_like(table["time"], 0.125 - 0.4e-3)
    write_table(tmp_path / "trim", table)
    measure.bench_trim(str(tmp_path), 265e-6, 1.2)
    assert capsys.readouterr().out.splitlines() == ["code = -3", "offset_mv = 0.4"]


def test_function_error_picks_the_largest_magnitude_in_both_orders(tmp_path, capsys):
    table = trim_table(2)
    time = table["time"]
    table["v(inp)"] = np.full_like(time, 0.125)
    table["inm"] = np.full_like(time, 0.125)
    for errors in ((+1e-3, -3e-3), (-3e-3, +1e-3)):
        table["v(out)"] = np.where(time < 280e-6, 0.2 + errors[0], 0.8 + errors[1])
        write_table(tmp_path / "function", table)
        measure.bench_function(str(tmp_path), [(270e-6, 0.05), (290e-6, 0.2)], 265e-6, 1.2)
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("error_mv")]
    assert lines == ["error_mv = 3", "error_mv = 3"]


def test_sample_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


# noise

def test_noise_interpolates_in_log(tmp_path, capsys):
    freq = np.logspace(4, 7, 31)
    write_table(tmp_path / "noise", {"frequency": freq, "inoise_spectrum": 15e-9 * (1e6 / freq) ** 0.5,
                                     "onoise_spectrum": freq * 0 + 1e-7})
    measure.bench_noise(str(tmp_path), 1e6)
    assert capsys.readouterr().out == "input_noise_nv = 15\n"


def test_command_line_fails_on_an_empty_folder(tmp_path):
    assert measure.main(["openloop", "--folder", str(tmp_path)]) == 1
    assert measure.main(["trim", "--folder", str(tmp_path)]) == 1


# bias lines, found by net in an extracted block

def bias_folder(tmp_path, changes=None):
    """The extracted case with some printed values replaced, keyed 'ids x4' or 'sdint x4';
    None drops the line."""
    text = open(os.path.join(CASES, "bias_extracted.log")).read()
    for key, value in (changes or {}).items():
        kind, device = key.split()
        name = f"{kind} n.xbias.{device}.nsg13_lv_nmos = "
        start = text.index(name)
        end = text.index("\n", start) + 1
        text = text[:start] + ("" if value is None else f"{name}{value}\n") + text[end:]
    (tmp_path / "run.log").write_text(text)
    (tmp_path / "run.sp").write_text(open(os.path.join(CASES, "bias_extracted.sp")).read())
    return str(tmp_path)


def bias_figures(folder, capsys):
    assert measure.main(["bias", "--folder", folder]) == 0
    return {name.strip(): float(value) for name, _, value in
            (line.partition("=") for line in capsys.readouterr().out.splitlines())}


def test_bias_lines_sum_split_and_turned_fingers(tmp_path, capsys):
    found = bias_figures(bias_folder(tmp_path), capsys)
    assert found["vbp_ua"] == pytest.approx(10.2)
    assert found["vbp_error_pct"] == pytest.approx(2.0)
    assert found["vbpl_design_ua"] == pytest.approx(30.0)
    assert found["vbpl_error_pct"] == pytest.approx(-3.0)
    assert found["vbpd_error_pct"] == pytest.approx(-0.5)
    assert found["vbpc_design_ua"] == pytest.approx(5.0)
    assert found["vbpfc_ua"] == pytest.approx(11.0)
    # the plain copies are printed but left out of the worst line
    assert found["line_error_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("tail, load, worst", [("4.4E-06", "9.9E-06", 4.0), ("4.1E-06", "9.65E-06", 3.5)])
def test_bias_worst_line_in_both_orders(tmp_path, capsys, tail, load, worst):
    changes = {"ids x4": tail, "ids x9": load, "ids x10": load, "ids x11": load}
    found = bias_figures(bias_folder(tmp_path, changes), capsys)
    assert found["line_error_pct"] == pytest.approx(worst)


def test_bias_turned_finger_counts_against_its_line(tmp_path, capsys):
    # x4 read the netlist's way round takes its current off the tail line
    found = bias_figures(bias_folder(tmp_path, {"sdint x4": "1"}), capsys)
    assert found["vbp_ua"] == pytest.approx(1.8)


def test_bias_line_giving_current_back_fails(tmp_path):
    assert measure.main(["bias", "--folder", bias_folder(tmp_path, {"sdint x5": "-1"})]) == 1


@pytest.mark.parametrize("changes", [{"ids x13": None}, {"ids x13": "1.01E-05x"}, {"ids x13": "nan"},
                                     {"sdint x13": None}, {"sdint x13": "0"}])
def test_bias_missing_or_garbled_current_fails(tmp_path, changes):
    assert measure.main(["bias", "--folder", bias_folder(tmp_path, changes)]) == 1


def test_bias_current_printed_twice_fails(tmp_path):
    folder = bias_folder(tmp_path)
    with open(os.path.join(folder, "run.log"), "a") as handle:
        handle.write("ids n.xbias.x13.nsg13_lv_nmos = 1E-05\n")
    assert measure.main(["bias", "--folder", folder]) == 1


def test_bias_missing_log_fails(tmp_path):
    folder = bias_folder(tmp_path)
    os.remove(os.path.join(folder, "run.log"))
    assert measure.main(["bias", "--folder", folder]) == 1


def test_bias_line_without_copy_fails(tmp_path):
    folder = bias_folder(tmp_path)
    deck = os.path.join(folder, "run.sp")
    text = open(deck).read().replace("X15 vbpd ncas ndac", "X15 vbpf ncas ndac")
    open(deck, "w").write(text)
    assert measure.main(["bias", "--folder", folder]) == 1


def test_bias_probes_are_the_nmos_of_the_block(capsys):
    assert netlist.main(["probes", os.path.join(CASES, "bias_extracted.sp"), "chatrim_bias"]) == 0
    names = capsys.readouterr().out.split()
    assert names == [f"n.xbias.x{index}.nsg13_lv_nmos" for index in range(20)]


# slopes of an edge

def ramp(start, slope, low, high, stop=1e-6, step=1e-9):
    time = np.arange(0, stop, step)
    value = np.clip(low + slope * (time - start), min(low, high), max(low, high))
    return time, value


def test_edge_slope_of_a_ramp():
    time, value = ramp(0.1e-6, 30e6, 0.2, 0.8)
    assert measure.edge_slope(time, value, 0.05e-6, 0.9e-6) == pytest.approx(30e6, rel=1e-3)


def test_edge_slope_of_a_falling_ramp_is_negative():
    time, value = ramp(0.1e-6, -15e6, 0.8, 0.2)
    assert measure.edge_slope(time, value, 0.05e-6, 0.9e-6) == pytest.approx(-15e6, rel=1e-3)


def test_edge_slope_reads_between_20_and_80_percent():
    # a slow first third and a fast rest: only the part between 0.32 V and 0.68 V counts
    time = np.arange(0, 1e-6, 1e-9)
    value = np.interp(time, [0, 0.1e-6, 0.2e-6, 0.212e-6, 1e-6], [0.2, 0.2, 0.32, 0.8, 0.8])
    assert measure.edge_slope(time, value, 0.05e-6, 0.9e-6) == pytest.approx(0.36 / 9e-9, rel=0.02)


def test_edge_slope_without_an_edge_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.edge_slope(time, np.full(len(time), 0.5), 0.1e-6, 0.9e-6)


def test_edge_slope_of_a_short_window_fails():
    time, value = ramp(0.1e-6, 30e6, 0.2, 0.8)
    with pytest.raises(measure.MeasureError):
        measure.edge_slope(time, value, 0.1e-6, 0.105e-6)
