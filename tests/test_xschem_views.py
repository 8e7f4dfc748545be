import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "views", "xschem"))

import check_deck  # noqa: E402
from check_deck import DeckError  # noqa: E402

PINS = "vdd vss ibias pd inp out trim_en code5 code4 code3 code2 code1 code0 det".split()
INSTANCE = "x1 vdd GND ibias GND inp out GND GND GND GND GND GND GND det chatrim"
CONTROL = """.control
op
let error_mv = 1000*(v(out) - 4*v(src))
echo error_mv = $&error_mv
.endc"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def deck(folder, body, include=True):
    cell = write(folder, "cell.spice", ".subckt chatrim a b\nr1 a b 1k\n.ends\n")
    lines = ["** sch_path: tb.sch", INSTANCE, ".lib cornerMOSlv.lib mos_tt", CONTROL]
    if include:
        lines.append(f".include {cell}")
    return write(folder, "tb.spice", "\n".join(lines + [body, ".end"]) + "\n")


# symbols

def symbol_pins(name):
    text = open(os.path.join(ROOT, "views", "xschem", name)).read()
    boxes = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}$", text, re.MULTILINE)
    format_pins = re.findall(r"@@(\w+)", re.search(r'^format="(.*)"$', text, re.MULTILINE).group(1))
    return boxes, format_pins


@pytest.mark.parametrize("name", ["chatrim.sym", "chatrim_va.sym"])
def test_symbol_pins_follow_the_subcircuit(name):
    subckt = open(os.path.join(ROOT, "spice", "chatrim.spice")).readline().split()[2:]
    module = re.search(r"module chatrim_va\(([^)]*)\)", open(os.path.join(ROOT, "views", "chatrim_va.va")).read())
    boxes, format_pins = symbol_pins(name)
    assert subckt == PINS
    assert [pin.strip() for pin in module.group(1).split(",")] == PINS
    assert [pin for pin, _ in boxes] == PINS
    assert format_pins == PINS


def test_symbol_directions():
    boxes, _ = symbol_pins("chatrim.sym")
    directions = dict(boxes)
    assert directions["vdd"] == directions["vss"] == "inout"
    assert directions["out"] == directions["det"] == "out"
    assert all(directions[pin] == "in" for pin in PINS if pin not in ("vdd", "vss", "out", "det"))


# decks

def test_deck_with_its_cells_passes(tmp_path):
    assert check_deck.check_deck(deck(tmp_path, "")) == INSTANCE


def test_deck_with_a_filled_subcircuit_passes(tmp_path):
    check_deck.check_deck(deck(tmp_path, ".subckt chatrim_amp a b\n*.iopin a\nr1 a b 1k\n.ends"))


@pytest.mark.parametrize("body", [
    ".subckt chatrim vdd vss\n.ends",
    ".subckt chatrim vdd vss\n*.iopin vdd\n*.iopin vss\n\n.ends",
    ".SUBCKT chatrim vdd\n+ vss\n.ENDS",
])
def test_empty_subcircuit_fails(tmp_path, body):
    with pytest.raises(DeckError, match="empty .subckt chatrim"):
        check_deck.check_deck(deck(tmp_path, body))


def test_missing_include_fails(tmp_path):
    with pytest.raises(DeckError, match="missing"):
        check_deck.check_deck(deck(tmp_path, f".include {tmp_path}/nowhere.spice"))


def test_relative_include_fails(tmp_path):
    with pytest.raises(DeckError, match="relative"):
        check_deck.check_deck(deck(tmp_path, ".include spice/chatrim.spice"))


def test_lost_code_block_fails(tmp_path):
    path = deck(tmp_path, "")
    text = open(path).read().replace(CONTROL, "")
    with pytest.raises(DeckError, match=r"\.control"):
        check_deck.check_deck(write(tmp_path, "tb.spice", text))


def test_second_control_block_fails(tmp_path):
    with pytest.raises(DeckError, match="2 .control"):
        check_deck.check_deck(deck(tmp_path, CONTROL))


def test_deck_without_the_part_fails(tmp_path):
    path = deck(tmp_path, "")
    text = open(path).read().replace(INSTANCE + "\n", "")
    with pytest.raises(DeckError, match="0 instances"):
        check_deck.check_deck(write(tmp_path, "tb.spice", text))


@pytest.mark.parametrize("text", [None, ""])
def test_missing_or_empty_deck_fails(tmp_path, text):
    path = str(tmp_path / "tb.spice") if text is None else write(tmp_path, "tb.spice", text)
    with pytest.raises(DeckError, match="no deck"):
        check_deck.check_deck(path)


# logs

LOG = """Circuit: ** sch_path: tb.sch
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
out = {out}
error_mv = {error}
Note: Simulation executed from .control section
"""


def test_log_figures(tmp_path):
    figures = check_deck.read_log(write(tmp_path, "tb.log", LOG.format(out="0.499192", error="-0.808")))
    assert figures == {"out": 0.499192, "error_mv": -0.808}


def test_log_above_the_target(tmp_path):
    figures = check_deck.read_log(write(tmp_path, "tb.log", LOG.format(out="5.03e-1", error="3")))
    assert figures["error_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("error", ["0.808", "-1.616", "-0.404", "-808"])
def test_log_whose_error_disagrees_with_out_fails(tmp_path, error):
    with pytest.raises(DeckError, match="does not match"):
        check_deck.read_log(write(tmp_path, "tb.log", LOG.format(out="0.499192", error=error)))


@pytest.mark.parametrize("text, message", [
    ("Error on line 9\nUnable to find definition of model chatrim_va_tt\nout = 0.5\nerror_mv = 0\n", "ngspice says"),
    (LOG.format(out="0.499192", error="-0.808") + "Error: incomplete or empty netlist\n", "ngspice says"),
    (LOG.format(out="0.499192", error="nan"), "not finite"),
    (LOG.format(out="0.499192", error="-0.8o8"), "not a number"),
    (LOG.format(out="", error="-0.808"), "not a number"),
    ("out = 0.499192\n", "no value for error_mv"),
    ("", "no value for out"),
    (LOG.format(out="0.499192", error="-0.808") + "error_mv = -0.808\n", "twice"),
])
def test_garbled_log_fails(tmp_path, text, message):
    with pytest.raises(DeckError, match=message):
        check_deck.read_log(write(tmp_path, "tb.log", text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(DeckError, match="no log"):
        check_deck.read_log(str(tmp_path / "tb.log"))


def test_command_line(tmp_path, capsys):
    path = write(tmp_path, "tb.log", LOG.format(out="0.499192", error="-0.808"))
    assert check_deck.main(["log", path]) == 0
    assert capsys.readouterr().out.strip() == "out = 0.499192, error_mv = -0.808"
    assert check_deck.main(["log", str(tmp_path / "none.log")]) == 1
    assert check_deck.main(["run", path]) == 2
