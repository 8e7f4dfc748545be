import dataclasses
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "model"), os.path.join(ROOT, "benches")]

import chatrim_model as model  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
FAR = 1e15
TWO_PI = 2 * math.pi


def loop_gain(loop, beta=0.25):
    # a flat feedback factor only scales the open loop
    return dataclasses.replace(loop, a0=loop.a0 * beta)


def single_pole_loop(a0=1e4, p1=TWO_PI * 1e4):
    # every singularity but the dominant pole far away, the mirror doublet cancelled
    return model.OpenLoop(a0=a0, p1=p1, pm=1e13, zm=1e13, wn=FAR, zeta=1.0, zr=FAR)


# closed-loop step

def test_single_pole_settles_in_ln1000_time_constants():
    loop = single_pole_loop()
    beta = 0.25
    tau = 1 / (loop.p1 * (1 + beta * loop.a0))
    settle = model.model_settle_ns(loop_gain(loop, beta), 0.4, slew=1e15, stop=20 * tau)
    assert settle == pytest.approx(math.log(1000) * tau * 1e9, rel=0.01)


def test_single_pole_settling_scales_with_bandwidth():
    beta = 0.25
    slow = model.model_settle_ns(loop_gain(single_pole_loop(p1=TWO_PI * 1e4), beta), 0.4, 1e15, stop=2e-6)
    fast = model.model_settle_ns(loop_gain(single_pole_loop(p1=TWO_PI * 2e4), beta), 0.4, 1e15, stop=2e-6)
    assert slow / fast == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_two_pole_loop_overshoot(zeta):
    beta, a0, p1 = 0.25, 1e4, TWO_PI * 1e4
    # second pole placed for the wanted closed-loop damping, larger root of
    # (p1 + p2)^2 = 4 zeta^2 p1 p2 (1 + beta A0)
    b = 2 * p1 - 4 * zeta**2 * p1 * (1 + beta * a0)
    p2 = (-b + math.sqrt(b * b - 4 * p1 * p1)) / 2
    loop = model.OpenLoop(a0=a0, p1=p1, pm=p2, zm=FAR, wn=FAR, zeta=1.0, zr=FAR)
    natural = math.sqrt(p1 * p2 * (1 + beta * a0))
    times = np.linspace(0, 40 / natural, 400001)
    response, final = model.step_response(loop_gain(loop, beta), times)
    overshoot = response.max() / final - 1
    assert overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)), rel=0.03)


def test_step_final_value_is_one_less_the_loop_error():
    loop = single_pole_loop(a0=1000)
    times = np.linspace(0, 1e-5, 1001)
    _, final = model.step_response(loop_gain(loop, 0.25), times)
    assert final / 0.25 == pytest.approx(4 / (1 + 4 / 1000), rel=1e-6)


def test_slew_limited_step_is_slower_than_the_linear_one():
    loop = single_pole_loop(p1=TWO_PI * 1e4)
    linear = model.model_settle_ns(loop_gain(loop), 0.4, slew=1e15, stop=2e-6)
    slewed = model.model_settle_ns(loop_gain(loop), 0.4, slew=10e6, stop=2e-6)
    tau = 1 / (loop.p1 * (1 + 0.25 * loop.a0))
    # 0.4 V at 10 V/us less one time constant of slewing, then the linear tail
    expected = (0.4 - 10e6 * tau) / 10e6 + tau * math.log(10e6 * tau / 0.4e-3)
    assert slewed > linear
    assert slewed == pytest.approx(expected * 1e9, rel=0.01)


def test_slew_rate_takes_the_smaller_of_the_two_stages():
    assert model.slew_rate(100e-6, 100e-6, 240e-6, 1e-12, 2e-12) == pytest.approx(80e6)
    assert model.slew_rate(100e-6, 50e-6, 1e-3, 1e-12, 2e-12) == pytest.approx(50e6)
    assert model.slew_rate(50e-6, 100e-6, 1e-3, 1e-12, 2e-12) == pytest.approx(50e6)


def test_settle_time_fails_when_not_settled():
    times = np.linspace(0, 1, 101)
    with pytest.raises(model.ModelError):
        model.settle_time(times, 1 - np.exp(-times), 1.0)


# open loop and its checks

def reference_loop():
    return model.OpenLoop(a0=3200, p1=TWO_PI * 26e3, pm=TWO_PI * 42e6, zm=TWO_PI * 46e6,
                          wn=TWO_PI * 280e6, zeta=0.1, zr=TWO_PI * 205e6, pf=TWO_PI * 115e6, zf=TWO_PI * 207e6)


def test_swapped_pole_order_fails():
    loop = reference_loop()
    loop.p1, loop.wn = loop.wn, loop.p1
    with pytest.raises(model.ModelError):
        loop.check()


def test_negative_parameter_fails():
    loop = reference_loop()
    loop.zeta = -0.3
    with pytest.raises(model.ModelError):
        loop.check()


def test_open_loop_fit_recovers_its_parameters():
    truth = reference_loop().check()
    freq = np.logspace(1, math.log10(2.2e8), 160)
    fitted = model.fit_open_loop(freq, truth(2j * math.pi * freq))
    for name in ("a0", "p1", "pm", "zm", "wn", "zeta", "zr", "pf", "zf"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=0.01), name


def test_open_loop_fit_needs_a_unity_crossing():
    truth = reference_loop()
    freq = np.logspace(1, 6, 100)
    with pytest.raises(model.ModelError):
        model.fit_open_loop(freq, truth(2j * math.pi * freq))


def test_open_loop_fit_rejects_nan():
    truth = reference_loop()
    freq = np.logspace(1, math.log10(2.2e8), 140)
    gain = truth(2j * math.pi * freq)
    gain[40] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_open_loop(freq, gain)


def test_unity_gain_and_phase_margin_of_a_single_pole():
    loop = single_pole_loop(a0=1e4, p1=TWO_PI * 1e4)
    assert model.unity_gain_hz(loop) == pytest.approx(1e8, rel=1e-3)
    margin, crossover = model.phase_margin_deg(loop_gain(loop, 0.25))
    assert crossover == pytest.approx(2.5e7, rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_unity_gain_of_a_two_pole_loop():
    a0, p1, p2 = 3000.0, TWO_PI * 25e3, TWO_PI * 150e6
    loop = model.OpenLoop(a0=a0, p1=p1, pm=p2, zm=FAR, wn=FAR, zeta=1.0, zr=FAR)
    # |H| = 1 is a quadratic in w^2
    b = p1**2 + p2**2
    square = (-b + math.sqrt(b * b + 4 * (a0**2 - 1) * p1**2 * p2**2)) / 2
    assert model.unity_gain_hz(loop) == pytest.approx(math.sqrt(square) / TWO_PI, rel=1e-6)


def test_unity_gain_follows_the_dc_gain():
    low = model.unity_gain_hz(single_pole_loop(a0=1e4))
    high = model.unity_gain_hz(single_pole_loop(a0=2e4))
    assert high / low == pytest.approx(2.0, rel=0.01)


def ff_hot_loop():
    # the fit of the ff_hot open loop, whose pair rises above unity again near 200 MHz
    return model.OpenLoop(a0=2125, p1=TWO_PI * 38.21e3, pm=TWO_PI * 39.65e6, zm=TWO_PI * 47.31e6,
                          wn=TWO_PI * 238.2e6, zeta=0.1094, zr=TWO_PI * 177.6e6, pf=TWO_PI * 122.8e6,
                          zf=TWO_PI * 224.7e6).check()


def test_unity_gain_takes_the_first_of_several_crossings():
    loop = ff_hot_loop()
    freq = np.logspace(6, 9, 30001)
    above = np.abs(loop(2j * math.pi * freq)) > 1
    downward = freq[1:][above[:-1] & ~above[1:]]
    assert len(downward) == 2
    ugf = model.unity_gain_hz(loop)
    assert ugf == pytest.approx(downward[0], rel=1e-3)
    assert ugf == pytest.approx(77.16e6, rel=0.01)


def test_phase_margin_at_the_first_crossing():
    # the open loop taken as the loop gain of a follower
    margin, crossover = model.phase_margin_deg(ff_hot_loop())
    assert crossover == pytest.approx(77.16e6, rel=0.01)
    phase = math.degrees(np.angle(ff_hot_loop()(2j * math.pi * 77.16e6)))
    assert margin == pytest.approx(180 + phase, abs=0.5)


def test_unity_crossing_outside_its_range_fails():
    with pytest.raises(model.ModelError):
        model.unity_crossing(single_pole_loop(), 1.0, 10.0)
    with pytest.raises(model.ModelError):
        model.unity_crossing(single_pole_loop(), 10.0, 1.0)


def test_fitted_unity_gain_of_a_known_loop():
    truth = reference_loop().check()
    freq = np.logspace(1, math.log10(2.2e8), 160)
    fitted = model.fit_open_loop(freq, truth(2j * math.pi * freq))
    assert model.unity_gain_hz(fitted) == pytest.approx(model.unity_gain_hz(truth), rel=0.01)


@pytest.mark.parametrize("corner, transistors", [("tt", 79.98e6), ("ff_hot", 76.79e6)])
def test_fitted_unity_gain_of_a_run(corner, transistors):
    table = measure.read_table(os.path.join(CASES, f"openloop_{corner}"), ["frequency", "gain.re", "gain.im"])
    _, ugf, unity = model_bench.open_loop_fit(table)
    assert unity == pytest.approx(transistors, rel=1e-3)
    assert model.error_pct(ugf, unity) < 1


def test_run_ending_below_unity_fails():
    table = measure.read_table(os.path.join(CASES, "openloop_ff_hot"), ["frequency", "gain.re", "gain.im"])
    short = {name: column[table["frequency"] < 30e6] for name, column in table.items()}
    with pytest.raises(measure.MeasureError):
        model_bench.open_loop_fit(short)


@pytest.mark.parametrize("name", ["openloop_short_row", "openloop_missing"])
def test_unreadable_run_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name), ["frequency", "gain.re", "gain.im"])


def test_error_against_a_reference():
    assert model.error_pct(77.18e6, 76.79e6) == pytest.approx(0.508, abs=1e-3)
    assert model.error_pct(259.8e6, 76.79e6) > 200
    assert model.error_pct(40e6, 80e6) == pytest.approx(50.0)


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (1.0, -2.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_error_without_a_reference_fails(value, reference):
    with pytest.raises(model.ModelError):
        model.error_pct(value, reference)


# gain error

def test_output_error_is_zero_for_an_ideal_part():
    gains = {0.05: 1e12, 0.125: 1e12, 0.2: 1e12}
    errors = model.output_error([0.05, 0.125, 0.2], gains, 0.25, 0.0, 0.125)
    assert np.allclose(errors, 0, atol=1e-9)


def test_output_error_of_a_residue_has_its_sign_and_gain():
    gains = {0.05: 1e12, 0.125: 1e12, 0.2: 1e12}
    errors = model.output_error([0.05, 0.125, 0.2], gains, 0.25, 0.3e-3, 0.125)
    assert np.allclose(errors, -1.2e-3, rtol=1e-6)


def test_output_error_of_the_loop_gain_is_zero_at_the_trim_level():
    gains = {0.05: 1000.0, 0.125: 1000.0, 0.2: 1000.0}
    errors = model.output_error([0.05, 0.125, 0.2], gains, 0.25, 0.0, 0.125)
    assert errors[1] == pytest.approx(0, abs=1e-12)
    # out moves by 0.3 V and the input error by 0.3 V / 1000, four times larger at out
    assert errors[2] == pytest.approx(-0.3 / 1000 * 4 / (1 + 4 / 1000), rel=1e-3)
    assert errors[0] == pytest.approx(0.3 / 1000 * 4 / (1 + 4 / 1000), rel=1e-3)


def test_divider_sigma_of_equal_legs():
    # one unit over one unit: beta 0.5, sigma of beta = 0.5 * unit * sqrt(2)
    unit = math.sqrt(1.5**2 + 1.0**2 + 1.0**2) / 1.0 / 100
    assert model.divider_ratio_sigma(1, 1, 1.0, 1.0) == pytest.approx(0.5 * unit * math.sqrt(2), rel=1e-9)
    assert model.divider_ratio_sigma(6, 2, 2.0, 15.2) < model.divider_ratio_sigma(3, 1, 2.0, 15.2)


# noise

def test_noise_fit_recovers_white_level_and_corner():
    freq = np.logspace(4, 7, 31)
    density = model.noise_density(freq, 12e-9, 50e3)
    white, corner = model.fit_noise(freq, density)
    assert white == pytest.approx(12e-9, rel=1e-6)
    assert corner == pytest.approx(50e3, rel=1e-6)


def test_noise_fit_rejects_a_negative_density():
    freq = np.logspace(4, 7, 31)
    density = model.noise_density(freq, 12e-9, 50e3)
    density[3] = -density[3]
    with pytest.raises(model.ModelError):
        model.fit_noise(freq, density)


# offset and trim

def test_offset_sigma_of_a_pair_alone():
    device = model.Device("pmos", 100.0, 1.0, gm=1e-3, current=50e-6)
    sigma, terms = model.offset_sigma({"pair": [device, device]}, 1e-3)
    one = math.hypot(2.2e-3 / 10.0, 0.0033 / 10.0 * 50e-6 / 1e-3)
    assert sigma == pytest.approx(one * math.sqrt(2), rel=1e-9)
    assert terms["pair"] == pytest.approx(sigma)


def test_offset_sigma_scales_with_gm_ratio():
    pair = model.Device("pmos", 100.0, 1.0, gm=1e-3, current=50e-6)
    mirror = model.Device("nmos", 100.0, 1.0, gm=2e-3, current=100e-6)
    _, terms = model.offset_sigma({"pair": [pair], "mirror": [mirror]}, 1e-3)
    assert terms["mirror"] == pytest.approx(2 * math.hypot(3.9e-4, 0.005 / 10 * 0.05), rel=1e-9)


def test_offset_sigma_needs_devices():
    with pytest.raises(model.ModelError):
        model.offset_sigma({"pair": []}, 1e-3)


def ideal_weights(count, lsb):
    return np.tile([16 * lsb, 8 * lsb, 4 * lsb, 2 * lsb, lsb], (count, 1))


@pytest.mark.parametrize("offset, sign, magnitude", [
    (3.3e-3, -1, 6), (-3.3e-3, 1, 6), (0.4e-3, -1, 0), (-0.4e-3, 1, 0), (50e-3, -1, 31), (-50e-3, 1, 31),
])
def test_search_truncates(offset, sign, magnitude):
    found_sign, found, _ = model.sar_search([offset], ideal_weights(1, 0.5e-3))
    assert found_sign[0] == sign
    assert found[0] == magnitude


def test_rounded_residue_is_uniform_within_half_an_lsb():
    lsb = 0.5e-3
    offsets = np.linspace(-15e-3, 15e-3, 60001)
    sign, magnitude, correction = model.sar_search(offsets, ideal_weights(len(offsets), lsb))
    residue = offsets + sign * (correction + lsb / 2)
    assert np.all(np.abs(residue) <= lsb / 2 + 1e-12)
    counts, _ = np.histogram(residue, bins=10, range=(-lsb / 2, lsb / 2))
    assert counts.min() > 0.95 * counts.mean()
    assert counts.max() < 1.05 * counts.mean()


def test_draw_with_an_exact_dac_stays_within_half_an_lsb():
    offsets, residue, code, full = model.posttrim_draw(100000, 7, 0.1e-3, 1e-3, 0.6e-3, 0.0, 0.0)
    assert np.max(np.abs(residue)) <= 0.3e-3 + 1e-12
    assert not np.any(full)
    assert np.std(residue) == pytest.approx(0.6e-3 / math.sqrt(12), rel=0.02)


def test_draw_reports_parts_beyond_full_scale():
    _, residue, code, full = model.posttrim_draw(20000, 7, 0.0, 30e-3, 0.6e-3, 0.0, 0.0)
    outside = np.abs(np.asarray(code)) == 31
    assert np.array_equal(full, outside)
    assert np.mean(full) > 0.4


def test_draw_is_repeatable_with_its_seed():
    first = model.posttrim_draw(1000, 3, 0.0, 1e-3, 0.6e-3, 0.02, 0.02)[1]
    second = model.posttrim_draw(1000, 3, 0.0, 1e-3, 0.6e-3, 0.02, 0.02)[1]
    assert np.array_equal(first, second)


def test_ideal_residue_of_one_part():
    assert model.trim_residue_ideal(3.3e-3, 0.5e-3) == pytest.approx(3.3e-3 - 6.5 * 0.5e-3)
    assert model.trim_residue_ideal(-3.3e-3, 0.5e-3) == pytest.approx(-3.3e-3 + 6.5 * 0.5e-3)


# the bench's readers

def test_netlist_flattens_with_nets_at_the_top():
    circuits = model_bench.read_subcircuits([os.path.join(CASES, "core.spice")])
    devices = model_bench.flatten(circuits, "chatrim_core")
    groups, other = model_bench.group_devices(devices)
    assert len(groups["pair"]) == 3
    assert len(groups["mirror"]) == 2
    assert len(other["input"]) == 2
    assert {d["gate"] for d in other["buffer"]} == {"a"}
    assert groups["fold"][0]["width_um"] == pytest.approx(24.0)
    assert model_bench.probe(other["input"][0], "gm") == "@n.xdut.xcore.xstage1.xpinp.nsg13_lv_pmos[gm]"


def test_netlist_missing_group_fails():
    circuits = model_bench.read_subcircuits([os.path.join(CASES, "core_no_mirror.spice")])
    devices = model_bench.flatten(circuits, "chatrim_core")
    with pytest.raises(model_bench.BenchError):
        model_bench.group_devices(devices)


def test_netlist_missing_file_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.read_subcircuits([os.path.join(CASES, "no_such.spice")])


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["--vdd", "1.2"]) == 1
    assert "no folder" in capsys.readouterr().err


def test_divider_legs_are_counted_along_the_chain():
    circuits = model_bench.read_subcircuits([os.path.join(CASES, "core.spice")])
    assert model_bench.divider_legs(circuits) == (6, 2, pytest.approx(2.0), pytest.approx(15.2))


def test_divider_with_a_broken_chain_fails():
    circuits = model_bench.read_subcircuits([os.path.join(CASES, "core_no_mirror.spice")])
    with pytest.raises(model_bench.BenchError):
        model_bench.divider_legs(circuits)
