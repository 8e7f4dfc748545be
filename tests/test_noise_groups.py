import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import netlist  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "noise")
CORE = "xdut.xamp.xcore"
GAIN = 4.0

# output noise totals in V/rtHz, chosen so that every group refers to a round input figure
TOTALS = {
    f"n.{CORE}.x0.nsg13_lv_pmos": 24e-9,
    f"n.{CORE}.x1.nsg13_lv_pmos": 32e-9,
    f"n.{CORE}.x2.nsg13_lv_nmos": 12e-9,
    f"n.{CORE}.x3.nsg13_lv_nmos": 16e-9,
    f"n.{CORE}.x14.nsg13_lv_nmos": 0.0,
    f"n.{CORE}.x4.nsg13_lv_pmos": 8e-9,
    f"n.{CORE}.x5.nsg13_lv_pmos": 0.0,
    f"n.{CORE}.x6.nsg13_lv_pmos": 0.0,
    f"n.{CORE}.x7.nsg13_lv_nmos": 4e-9,
    f"n.{CORE}.x8.nsg13_lv_pmos": 4e-9,
    f"n.{CORE}.x9.nsg13_lv_pmos": 0.0,
    f"n.{CORE}.x10.nsg13_lv_nmos": 4e-9,
    f"n.{CORE}.x11.nsg13_lv_pmos": 0.0,
    f"n.{CORE}.x12.nsg13_lv_pmos": 0.0,
    f"r.{CORE}.x13.r1": 0.0,
    "n.xdut.xamp.xdivider.xr1.nr1": 12e-9,
    "n.xdut.xamp.xdivider.xr2.nr1": 16e-9,
    "n.xdut.xamp.xdivider.xr3.nr1": 0.0,
    "r.xdut.xamp.xdivider.xcf.r1": 0.0,
    "n.xdut.xamp.xswitch.xmn1.nsg13_lv_nmos": 8e-9,
    "n.xdut.xamp.xswitch.xmn2.nsg13_lv_nmos": 0.0,
    "n.xdut.xamp.xtrimdac.xpu0.nsg13_lv_pmos": 4e-9,
    "n.xdut.xamp.xtrimdac.xnsa.nsg13_lv_nmos": 0.0,
    "r.xload.r1": 4e-9,
}
BIAS = ["xpsw", "xncref", "xnref", "xntailc", "xnload", "xnloadc", "xnfold", "xnfoldc", "xndac", "xndacc",
        "xnpc", "xnfc", "xnpdg", "xpload"]
for name in BIAS:
    TOTALS[f"n.xdut.xamp.xbias.{name}.nsg13_lv_{'p' if name.startswith('xp') else 'n'}mos"] = 0.0
TOTALS["n.xdut.xamp.xbias.xntail.nsg13_lv_nmos"] = 4e-9
TOTALS["n.xdut.xamp.xbias.xrcas.nr1"] = 0.0

EXPECTED_NV = {"pair": 10, "mirror": 5, "fold": 2, "cascode": 1, "tail": 1, "stage2": 1, "core_other": 0,
               "divider": 5, "switch": 2, "bias": 1, "dac": 1, "other": 1}
TOTAL_NV = math.sqrt(sum(value**2 for value in EXPECTED_NV.values()))


def parts(name, total):
    """The parts that ngspice prints after a total, adding up to it in power."""
    if name.endswith("mos"):
        return [("_flicker", 0.0), ("_flicker", 0.6 * total), ("_idid", 0.8 * total), ("_igig", 0.0)]
    if name.endswith("nr1"):
        return [("_body 1/f noise", 0.0), ("_body thermal noise", total), ("_end 1 parasitic shot noise", 0.0)]
    return [("_thermal", total), ("_1overf", 0.0)]


def write_printed(path, totals=TOTALS, with_parts=True, gain=GAIN, frequency=1e6, skip=()):
    output = math.sqrt(sum(value**2 for value in totals.values()))
    lines = [("frequency", frequency), ("inoise_spectrum", output / gain)]
    for name, total in sorted(totals.items()):
        lines.append((f"onoise_{name}", total))
        if with_parts:
            lines += [(f"onoise_{name}{suffix}", value) for suffix, value in parts(name, total)]
    lines.append(("onoise_spectrum", output))
    with open(path, "w") as handle:
        for name, value in lines:
            if name not in skip:
                handle.write(f"{name} = {value:.7e}\n")


def run_folder(tmp_path, spectrum_nv=TOTAL_NV):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    freq = np.logspace(4, 7, 31)
    with open(tmp_path / "noise", "w") as handle:
        handle.write(" frequency inoise_spectrum onoise_spectrum\n")
        for value in freq:
            handle.write(f" {value:.7e} {spectrum_nv * 1e-9:.7e} {GAIN * spectrum_nv * 1e-9:.7e}\n")
    write_printed(tmp_path / "noise_devices")
    return tmp_path


def case_devices():
    return netlist.leaves(*netlist.read_deck(os.path.join(CASES, "run.sp")))


def figures(text):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in text.splitlines())}


# netlist

def test_deck_reads_the_included_cells_and_skips_the_kit():
    circuits, top = netlist.read_deck(os.path.join(CASES, "run.sp"))
    assert {"chatrim_amp", "chatrim_core", "chatrim_bias", "chatrim_divider"} <= set(circuits)
    assert circuits["chatrim_core"]["ports"][:4] == ["vdd", "vss", "inp", "inm"]
    assert [words[0] for words in top if words[0].startswith("x")] == ["xload", "xdut"]


def test_continuation_line_is_joined():
    finger = [d for d in case_devices() if d["path"] == ("xdut", "xamp", "xcore", "x14")]
    assert len(finger) == 1
    assert finger[0]["params"]["l"] == "2u"


def test_missing_include_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "run.sp"), tmp_path / "run.sp")
    with pytest.raises(netlist.NetlistError):
        netlist.read_deck(str(tmp_path / "run.sp"))


def test_wrong_port_count_fails(tmp_path):
    run_folder(tmp_path)
    text = (tmp_path / "run.sp").read_text().replace("xdivider out tap vss chatrim_divider",
                                                     "xdivider out tap chatrim_divider")
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(netlist.NetlistError):
        netlist.leaves(*netlist.read_deck(str(tmp_path / "run.sp")))


# grouping by nets

def test_extracted_fingers_are_grouped_by_their_nets():
    groups = {d["path"][-1]: measure.noise_group(d) for d in case_devices()
              if d["path"][:3] == ("xdut", "xamp", "xcore")}
    assert groups == {
        "x0": "pair", "x1": "pair", "x2": "mirror", "x3": "mirror", "x14": "mirror", "x4": "fold", "x5": "fold",
        "x6": "cascode", "x7": "cascode", "x8": "tail", "x9": "tail", "x10": "stage2", "x11": "stage2",
        "x12": "core_other", "x13": "core_other",
    }


def test_blocks_and_the_rest_are_grouped_by_instance():
    groups = {".".join(d["path"]): measure.noise_group(d) for d in case_devices()}
    assert groups["xdut.xamp.xbias.xrcas"] == "bias"
    assert groups["xdut.xamp.xtrimdac.xpu0"] == "dac"
    assert groups["xdut.xamp.xswitch.xmn1"] == "switch"
    assert groups["xdut.xamp.xdivider.xcf"] == "divider"
    assert groups["xload"] == "other"
    assert groups["xdut.xamp.xwinm"] == "other"


def test_nets_inside_a_block_are_named_from_the_block():
    devices = {d["path"][-1]: d for d in case_devices()}
    assert devices["x4"]["nets"] == ["xstage1_fmida", "vbpf", "vdd", "vdd"]
    assert devices["xntailc"]["nets"] == ["vbp", "ncas", "ntail", "vss"]


# breakdown

def test_known_breakdown(tmp_path):
    write_printed(tmp_path / "noise_devices")
    printed = measure.read_printed(str(tmp_path / "noise_devices"))
    groups, gain = measure.noise_breakdown(printed, case_devices(), 1e6)
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert {group: value * 1e9 for group, value in groups.items()} == \
        {group: pytest.approx(value, abs=1e-5) for group, value in EXPECTED_NV.items()}


def test_parts_never_add_to_the_totals(tmp_path):
    write_printed(tmp_path / "with", with_parts=True)
    write_printed(tmp_path / "without", with_parts=False)
    devices = case_devices()
    with_parts = measure.noise_breakdown(measure.read_printed(str(tmp_path / "with")), devices, 1e6)[0]
    without = measure.noise_breakdown(measure.read_printed(str(tmp_path / "without")), devices, 1e6)[0]
    assert with_parts == pytest.approx(without, rel=1e-6)


def test_bench_prints_every_group_and_their_sum(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert measure.main(["noise", "--folder", str(folder)]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0] == f"input_noise_nv = {TOTAL_NV:.4g}"
    found = figures(out)
    assert found["noise_groups_nv"] == pytest.approx(TOTAL_NV, rel=1e-3)
    assert found["noise_gain"] == pytest.approx(GAIN)
    for group, value in EXPECTED_NV.items():
        assert found[f"noise_{group}_nv"] == pytest.approx(value, abs=1e-4)


def test_groups_that_disagree_with_the_spectrum_fail(tmp_path):
    folder = run_folder(tmp_path, spectrum_nv=2 * TOTAL_NV)
    with pytest.raises(measure.MeasureError):
        measure.bench_noise_groups(str(folder), 1e6, measure.bench_noise(str(folder), 1e6))


# missing or garbled input

def test_missing_device_run_fails(tmp_path):
    folder = run_folder(tmp_path)
    os.remove(folder / "noise_devices")
    assert measure.main(["noise", "--folder", str(folder)]) == 1


def test_missing_netlist_fails(tmp_path):
    folder = run_folder(tmp_path)
    os.remove(folder / "cells.spice")
    assert measure.main(["noise", "--folder", str(folder)]) == 1


@pytest.mark.parametrize("name", ["onoise_spectrum", "inoise_spectrum", "frequency"])
def test_missing_total_fails(tmp_path, name):
    write_printed(tmp_path / "noise_devices", skip=(name,))
    with pytest.raises(measure.MeasureError):
        measure.noise_breakdown(measure.read_printed(str(tmp_path / "noise_devices")), case_devices(), 1e6)


def test_garbled_line_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_printed(os.path.join(CASES, "noise_devices_garbled"))


def test_device_of_no_net_fails(tmp_path):
    write_printed(tmp_path / "noise_devices", dict(TOTALS, **{f"n.{CORE}.x99.nsg13_lv_pmos": 1e-9}))
    with pytest.raises(measure.MeasureError, match="maps to no device"):
        measure.noise_breakdown(measure.read_printed(str(tmp_path / "noise_devices")), case_devices(), 1e6)


def test_top_level_element_fails(tmp_path):
    write_printed(tmp_path / "noise_devices", dict(TOTALS, rsrc=1e-9))
    with pytest.raises(measure.MeasureError, match="maps to no device"):
        measure.noise_breakdown(measure.read_printed(str(tmp_path / "noise_devices")), case_devices(), 1e6)


def test_device_without_noise_fails(tmp_path):
    totals = {name: value for name, value in TOTALS.items() if ".x3." not in name}
    write_printed(tmp_path / "noise_devices", totals)
    with pytest.raises(measure.MeasureError, match="no noise"):
        measure.noise_breakdown(measure.read_printed(str(tmp_path / "noise_devices")), case_devices(), 1e6)


def test_total_printed_twice_fails(tmp_path):
    path = tmp_path / "noise_devices"
    write_printed(path)
    with open(path, "a") as handle:
        handle.write(f"onoise_n.{CORE}.x0.nsg13_lv_pmos = 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.noise_breakdown(measure.read_printed(str(path)), case_devices(), 1e6)


def test_device_run_at_another_frequency_fails(tmp_path):
    write_printed(tmp_path / "noise_devices", frequency=1e5)
    with pytest.raises(measure.MeasureError):
        measure.noise_breakdown(measure.read_printed(str(tmp_path / "noise_devices")), case_devices(), 1e6)


def test_empty_group_fails(tmp_path):
    cells = open(os.path.join(CASES, "cells.spice")).read()
    cells = cells.replace("fmida vbpf vdd", "fmida vbpx vdd").replace("vdd vbpf xstage1", "vdd vbpx xstage1")
    (tmp_path / "cells.spice").write_text(cells)
    shutil.copy(os.path.join(CASES, "run.sp"), tmp_path / "run.sp")
    write_printed(tmp_path / "noise_devices")
    devices = netlist.leaves(*netlist.read_deck(str(tmp_path / "run.sp")))
    with pytest.raises(measure.MeasureError, match="fold"):
        measure.noise_breakdown(measure.read_printed(str(tmp_path / "noise_devices")), devices, 1e6)


# bias lines

def test_bias_copies_are_read_from_the_netlist():
    copies = {copy["line"]: copy for copy in measure.bias_copies(case_devices())}
    assert set(copies) == {"ngate", "vbp", "vbpl", "vbpf", "vbpd", "vbpc", "vbpfc"}
    assert [line for line, copy in copies.items() if copy["cascoded"]] == ["ngate", "vbp", "vbpl", "vbpf", "vbpd"]
    assert copies["vbpl"]["width"] == pytest.approx(15e-6)
    assert copies["vbpd"]["width"] == pytest.approx(5e-6)


def test_bias_without_reference_fails():
    copies = [copy for copy in measure.bias_copies(case_devices()) if copy["line"] != "ngate"]
    with pytest.raises(measure.MeasureError):
        measure.bias_lines(copies, {copy["name"]: 1e-5 for copy in copies}, 1e-5)


def test_bias_copy_of_another_length_fails():
    copies = measure.bias_copies(case_devices())
    for copy in copies:
        if copy["line"] == "vbpf":
            copy["length"] = 1e-6
    with pytest.raises(measure.MeasureError):
        measure.bias_lines(copies, {copy["name"]: 1e-5 for copy in copies}, 1e-5)


# extracted blocks

def test_resistor_of_an_extracted_block_joins_its_group(tmp_path):
    (tmp_path / "run.sp").write_text(
        "extracted bias\n"
        ".subckt chatrim_bias vdd vss\n"
        "x0 vdd vss vss vss sg13_lv_nmos w=1u l=1u\n"
        "rfloat0 net_1 0 1e15\n"
        ".ends\n"
        "xdut vdd 0 chatrim_bias\n"
        "rsrc vdd 0 1k noisy=0\n")
    devices = netlist.leaves(*netlist.read_deck(str(tmp_path / "run.sp")))
    printed = [("onoise_n.xdut.x0.nsg13_lv_nmos", 3e-9), ("onoise_r.xdut.rfloat0", 1e-12),
               ("onoise_r.xdut.rfloat0_thermal", 1e-12), ("onoise_r.xdut.rfloat0_1overf", 0.0)]
    totals = {".".join(device["path"]): (measure.noise_group(device), value)
              for device, value in measure.device_totals(printed, devices)}
    assert totals["xdut.rfloat0"] == ("bias", 1e-12)
    assert totals["xdut.x0"] == ("bias", 3e-9)
    assert "rsrc" not in totals


def test_resistor_of_an_extracted_block_without_noise_fails(tmp_path):
    (tmp_path / "run.sp").write_text(
        "extracted bias\n"
        ".subckt chatrim_bias vdd vss\n"
        "rfloat0 net_1 0 1e15\n"
        ".ends\n"
        "xdut vdd 0 chatrim_bias\n")
    devices = netlist.leaves(*netlist.read_deck(str(tmp_path / "run.sp")))
    with pytest.raises(measure.MeasureError, match="rfloat0"):
        measure.device_totals([], devices)
