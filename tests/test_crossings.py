import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def read(name):
    return (CASES / name).read_text()


def test_figures_and_rows_of_one_run():
    figures, rows = crossings.parse_output(read("openloop_ss_cold_high.txt"), "openloop", "ss_cold_high")
    assert figures["dc_gain_db"] == "69.16"
    assert figures["ugf_mhz"] == "97.48"
    assert len(figures) == 6
    assert rows[0][:2] == ("dc_gain", "met on the schematic")
    assert rows[1][:2] == ("ugf", "missed on the schematic")


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output(read("garbled.txt"), "openloop", "ss_cold_high")


def test_run_at_another_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output(read("other_corner.txt"), "openloop", "ss_cold_high")


def test_empty_output_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output("", "openloop", "ss_cold_high")


def test_two_summaries_fail():
    text = read("openloop_ss_cold_high.txt") * 2
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output(text, "openloop", "ss_cold_high")


def test_config_keeps_the_source_and_adds_every_crossing(tmp_path):
    source = tmp_path / "source.toml"
    source.write_text('include = "signoff/chatrim.limits.toml"\n')
    target = tmp_path / "work" / "chatrim.toml"
    crossings.write_config(source, target)
    text = target.read_text()
    assert text.startswith('include = "signoff/chatrim.limits.toml"\n')
    for name, process, vdd, temp, passives, _ in crossings.CROSSINGS:
        assert f'name = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\nres = "{passives}"' in text


def test_leakage_crossing_runs_pd_current_alone():
    assert crossings.benches_at("ff_hot_high") == ["pd_current"]
    assert {"function", "pd_current"} <= set(crossings.benches_at("ss_cold_high"))
    names = [crossing[0] for crossing in crossings.CROSSINGS]
    for name, benches in crossings.ONLY.items():
        assert name in names
        assert set(benches) <= set(crossings.BENCHES)


def test_each_crossing_is_written_with_its_own_benches():
    results = {name: {bench: ({"figure": "1"}, []) for bench in crossings.benches_at(name)}
               for name, *_ in crossings.CROSSINGS}
    section = crossings.render(results, "0000000").split("ff_hot_high\n-----------\n")[1]
    assert "``pd_current``: figure 1." in section
    assert "``openloop``" not in section
