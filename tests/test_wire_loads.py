import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wire_loads  # noqa: E402


def write(folder, name, ports, lines):
    text = f"* {name}\n.subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {name}\n"
    (folder / f"{name}.spice").write_text(text)


def blocks(folder, inm_core=2e-15):
    """Each block with 1 fF on every port, the core with its own value on inm."""
    for name in wire_loads.BLOCKS:
        ports = wire_loads.NETS + ["vss"]
        lines = [f"C{index} {net} vss 1e-15" for index, net in enumerate(wire_loads.NETS)]
        if name == "chatrim_core":
            lines.append(f"Cx inm vss {inm_core - 1e-15:g}")
        write(folder, name, ports, lines)


def test_wire_load_is_the_macro_less_its_blocks(tmp_path):
    blocks(tmp_path)
    # the blocks hold 5 fF on each net and the core 1 fF more on inm
    lines = [f"C{index} {net} vss {(5 + wiring) * 1e-15:g}" for index, (net, wiring) in
             enumerate(zip(wire_loads.NETS, [3, 1, 0, 2, 10, 4, 6]))]
    lines.append("Cy inm vss 1e-15")
    write(tmp_path, "chatrim_amp", ["vss"], lines)
    loads = wire_loads.measure(tmp_path)
    assert loads["inp"] == pytest.approx(3.0)
    assert loads["inm"] == pytest.approx(1.0)
    assert loads["out"] == pytest.approx(10.0)
    assert loads["cxa"] == pytest.approx(0.0, abs=1e-9)


def test_coupling_counts_on_both_nets(tmp_path):
    blocks(tmp_path)
    lines = [f"C{index} {net} vss 5e-15" for index, net in enumerate(wire_loads.NETS)]
    lines[0] = "C0 inp vss 6e-15"
    lines[1] = "C1 inm vss 6e-15"
    lines.append("Cw tap out 2e-15")
    write(tmp_path, "chatrim_amp", ["vss"], lines)
    loads = wire_loads.measure(tmp_path)
    assert loads["tap"] == pytest.approx(2.0)
    assert loads["out"] == pytest.approx(2.0)
    assert loads["inp"] == pytest.approx(1.0)


def test_macro_below_its_blocks_fails(tmp_path):
    blocks(tmp_path)
    write(tmp_path, "chatrim_amp", ["vss"], [f"C{index} {net} vss 3e-15" for index, net in enumerate(wire_loads.NETS)])
    with pytest.raises(SystemExit, match="less than its blocks"):
        wire_loads.measure(tmp_path)


def test_missing_extraction_fails(tmp_path):
    blocks(tmp_path)
    with pytest.raises(SystemExit, match="missing"):
        wire_loads.measure(tmp_path)


def test_garbled_capacitance_fails(tmp_path):
    blocks(tmp_path)
    write(tmp_path, "chatrim_amp", ["vss"], ["C0 inp vss lots"] +
          [f"C{index} {net} vss 5e-15" for index, net in enumerate(wire_loads.NETS[1:], 1)])
    with pytest.raises(SystemExit, match="not a number"):
        wire_loads.measure(tmp_path)


def test_net_missing_from_the_macro_fails(tmp_path):
    blocks(tmp_path)
    write(tmp_path, "chatrim_amp", ["vss"], [f"C{index} {net} vss 5e-15" for index, net in enumerate(wire_loads.NETS[1:])])
    with pytest.raises(SystemExit, match="inp"):
        wire_loads.measure(tmp_path)
