import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "production"

spec = importlib.util.spec_from_file_location("tester", ROOT / "production" / "tester.py")
tester = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tester)

BOUNDS = tester.Limits(-0.6, 0.6, 6.0)


# code_out read with start held

def test_known_code():
    code = tester.trim_result(CASES / "trim_minus5.txt", 1.2)
    assert code.bits == "100101"
    assert code.value == -5
    assert code.signed == "-5"
    assert not code.out_of_range


def test_negative_zero_keeps_its_sign():
    assert tester.Code("100000").signed == "-0"
    assert tester.Code("000000").signed == "+0"


@pytest.mark.parametrize("name, signed", [("trim_plus_full.txt", "+31"), ("trim_minus_full.txt", "-31")])
def test_full_scale_is_out_of_range(name, signed):
    code = tester.trim_result(CASES / name, 1.2)
    assert code.signed == signed
    assert code.out_of_range


@pytest.mark.parametrize("name", ["no_such_table.txt", "trim_garbled.txt", "trim_short.txt", "trim_not_done.txt"])
def test_unusable_trim_table_fails(name):
    with pytest.raises(tester.TesterError):
        tester.trim_result(CASES / name, 1.2)


def test_full_scale_part_is_reported_and_not_verified(monkeypatch, tmp_path):
    corner = tester.Corner("tt", "tt", 1.2, 27.0, "typ", "typ", "typ", ())
    part = tester.Part({}, corner, 5, "auto", tmp_path, "/opt/pdk")
    monkeypatch.setattr(tester, "trim", lambda part: (tester.Code("111111"), "schematic", 1.0))
    monkeypatch.setattr(tester, "verify", lambda part, code: pytest.fail("an out-of-range part was verified"))
    assert tester.command_trim(part, tmp_path / "code.txt") == 1
    assert tester.command_verify(part, tmp_path / "code.txt", BOUNDS) == 1
    row = tester.run_part(part, BOUNDS)
    assert row.result == "out of range"
    assert tester.read_code_file(tmp_path / "tt_sample_5" / "fuse_code.txt")[2].signed == "-31"
    assert tester.lot_table([row]).endswith("yield 0 of 1 (0 %)")


# mission mode on the fuse code

def test_positive_offset_and_errors():
    mission = tester.mission_result(CASES / "mission_plus.txt", tester.Code("100011"), 1.2)
    assert mission.offset_mv == pytest.approx(0.35, abs=1e-4)
    assert [round(error, 3) for _, _, error in mission.outputs] == [1.2, 0.3, 5.1]
    assert tester.judge(mission, BOUNDS) == []


def test_negative_offset_fails_its_limit():
    mission = tester.mission_result(CASES / "mission_minus.txt", tester.Code("000100"), 1.2)
    assert mission.offset_mv == pytest.approx(-0.72, abs=1e-4)
    assert mission.worst_error_mv == pytest.approx(1.9, abs=1e-4)
    reasons = tester.judge(mission, BOUNDS)
    assert len(reasons) == 1 and reasons[0].startswith("offset -0.720")


def test_dac_code_other_than_the_fuses_fails():
    with pytest.raises(tester.TesterError, match="not the fuse code"):
        tester.mission_result(CASES / "mission_plus.txt", tester.Code("100010"), 1.2)


def test_error_over_limit_fails():
    mission = tester.Mission(0.1, ((0.125, 0.5, 0.0), (0.05, 0.2061, 6.1), (0.2, 0.8, 0.0)))
    assert tester.judge(mission, BOUNDS) == ["output error 6.100 mV over 6 mV"]


def test_samples_fall_before_each_input_step():
    assert tester.mission_source() == "0 0 5e-06 0.125 4e-05 0.125 4.0001e-05 0.05 5.5e-05 0.05 5.5001e-05 0.2"
    assert [round(when * 1e6, 3) for when in tester.mission_times()] == [39.9, 54.9, 69.9]


# fuse code file

def test_code_file_round_trip():
    corner, sample, code = tester.read_code_file(CASES / "fuse_code_minus5.txt")
    assert (corner, sample, code.bits) == ("tt", 3, "100101")


@pytest.mark.parametrize("name", ["fuse_code_garbled.txt", "fuse_code_mismatch.txt", "no_such_code.txt"])
def test_unusable_code_file_fails(name):
    with pytest.raises(tester.TesterError):
        tester.read_code_file(CASES / name)


# configuration

def test_header_matches_signoff_sample():
    config = tester.load_config(ROOT / "signoff" / "chatrim.toml")
    header = tester.header(config, tester.corner_of(config, "tt"), 3, "/opt/pdk")
    assert header == (CASES / "header_tt_sample_3.txt").read_text().rstrip("\n")


def test_corner_without_mismatch_and_passives():
    config = tester.load_config(ROOT / "signoff" / "chatrim.toml")
    header = tester.header(config, tester.corner_of(config, "ss_cold"), 0, "/opt/pdk")
    assert "cornerRES.lib res_wcs\n" in header
    assert "mismatch" not in header
    assert ".option seed=1 " in header


def test_limits_come_from_the_specification():
    assert tester.limits(tester.load_config(ROOT / "signoff" / "chatrim.toml")) == BOUNDS


def test_other_kit_is_refused():
    with pytest.raises(tester.TesterError, match="nokit"):
        tester.load_config(CASES / "nokit.toml")


# offset against code

def test_code_offsets_keep_both_zero_codes():
    offsets = tester.code_offsets((CASES / "codes_known.log").read_text())
    assert len(offsets) == 64
    assert offsets[(0, 0)] == pytest.approx(0.625)
    assert offsets[(1, 0)] == pytest.approx(-0.025)
    assert offsets[(0, 31)] - offsets[(1, 31)] == pytest.approx(2 * 0.65 * 31.5, rel=1e-4)


@pytest.mark.parametrize("name", ["codes_missing.log", "codes_garbled.log"])
def test_code_offsets_missing_or_garbled_fail(name):
    with pytest.raises(tester.TesterError):
        tester.code_offsets((CASES / name).read_text())


# drift over temperature

class FakeMission:
    def __init__(self, offset_mv, error_mv):
        self.offset_mv = offset_mv
        self.worst_error_mv = error_mv


@pytest.mark.parametrize("cold, hot", [(-0.2, 0.35), (0.35, -0.2)])
def test_drift_takes_the_larger_excursion_in_either_order(cold, hot):
    row = tester.Row(1, code=tester.Code("000011"), result="measured",
                     offsets={-40.0: FakeMission(0.1 + cold, 1.0), 27.0: FakeMission(0.1, 2.5), 85.0: FakeMission(0.1 + hot, 0.5)})
    line = tester.drift_table([row], [-40.0, 27.0, 85.0], 27.0).splitlines()[1].split()
    assert float(line[-3]) == pytest.approx(0.35)
    assert float(line[-2]) == pytest.approx(2.5)


# code steps

def linear_codes(lsb=0.5):
    """Offsets of an ideal DAC: -31.5 to +31.5 LSB, the half LSB at each zero code."""
    offsets = {(1, magnitude): -(magnitude + 0.5) * lsb for magnitude in range(32)}
    offsets.update({(0, magnitude): (magnitude + 0.5) * lsb for magnitude in range(32)})
    return offsets


def test_code_steps_of_a_linear_dac():
    lsb, _, dnl, inl = tester.code_steps(linear_codes(0.5))
    assert lsb == pytest.approx(0.5)
    assert dnl == pytest.approx(0.0, abs=1e-12)
    assert inl == pytest.approx(0.0, abs=1e-12)


def test_code_steps_find_the_wide_step():
    offsets = linear_codes(0.5)
    for magnitude in range(16, 32):
        offsets[(0, magnitude)] += 0.25
    lsb, step, dnl, _ = tester.code_steps(offsets)
    assert step == "+15 to +16"
    # the wide step takes half an LSB more, and the mean step grows by 0.25 / 63
    assert dnl == pytest.approx(0.5 * 0.5 / lsb - 0.25 / 63 / lsb, rel=1e-6)
    assert dnl > 0


@pytest.mark.parametrize("first, second", [(0.1, -0.2), (-0.2, 0.1)])
def test_code_steps_pick_the_worst_in_either_order(first, second):
    offsets = linear_codes(0.5)
    for magnitude in range(8, 32):
        offsets[(1, magnitude)] -= first
    for magnitude in range(20, 32):
        offsets[(0, magnitude)] += second
    _, step, dnl, _ = tester.code_steps(offsets)
    worst = "-7 to -8" if abs(first) > abs(second) else "+19 to +20"
    # the order runs from -31 upwards, so the step at -8 to -7 is named the other way round
    assert step == {"-7 to -8": "-8 to -7", "+19 to +20": "+19 to +20"}[worst]
    assert abs(dnl) == pytest.approx(max(abs(first), abs(second)) / 0.5, rel=0.05)


def test_code_steps_missing_code_fails():
    offsets = linear_codes()
    del offsets[(0, 17)]
    with pytest.raises(tester.TesterError, match="magnitude 17"):
        tester.code_steps(offsets)


def test_code_steps_reversed_sign_fails():
    offsets = {code: -value for code, value in linear_codes().items()}
    with pytest.raises(tester.TesterError, match="falls"):
        tester.code_steps(offsets)
