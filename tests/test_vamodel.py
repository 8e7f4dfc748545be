import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "views")]

import vamodel  # noqa: E402

FUNCTION = open(os.path.join(ROOT, "benches", "function.sp")).read()
STEP = open(os.path.join(ROOT, "benches", "step.sp")).read()
CARD = """* a card
.model chatrim_va_tt chatrim_va
+ a0=1600 p1=49e3
+ offset=0 lsb=0.586e-3
+ noise_white=9.5e-9
"""
NETWORK = {"rtop": 6e3, "rbot": 2e3, "cf": 1.1e-12, "rswitch": 130.0, "cinm": 1.4e-12, "cdiff": 1.0e-12,
           "cin": 1.1e-12}


# decks

def test_model_deck_swaps_the_instance_and_loads_the_view():
    deck = vamodel.model_deck(STEP, "chatrim_va_ss_hot", "/run/view.osdi")
    lines = deck.splitlines()
    assert "ndut vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det chatrim_va_ss_hot" in lines
    assert lines[lines.index(".control") + 1] == "pre_osdi /run/view.osdi"
    assert not any("spice/chatrim" in line for line in lines)
    assert not any(line.split()[-1:] == ["chatrim"] for line in lines)


def test_model_deck_drops_the_inner_probe():
    deck = vamodel.model_deck(FUNCTION, "chatrim_va_tt")
    assert "xdut." not in deck
    wrdata = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert wrdata.split() == ["wrdata", "function", "v(inp)", "v(out)", "trim", "done", "sign",
                              "bit4", "bit3", "bit2", "bit1", "bit0"]


@pytest.mark.parametrize("deck", [
    FUNCTION.replace("det chatrim\n", "det other\n"),
    FUNCTION.replace("code0 det chatrim", "det chatrim"),
    FUNCTION.replace("tran 20n", "meas tran x avg v(xdut.xamp.tap)\ntran 20n"),
    FUNCTION.replace(".endc", ".endc\n.control\n.endc"),
    FUNCTION + "xsecond vdd 0 ibias 0 inp out 0 0 0 0 0 0 0 det chatrim\n",
])
def test_model_deck_rejects_what_it_cannot_turn(deck):
    with pytest.raises(vamodel.ViewError):
        vamodel.model_deck(deck, "chatrim_va_tt")


# cards

def test_card_is_read_and_rewritten(tmp_path):
    path = tmp_path / "card.mod"
    path.write_text(CARD)
    name, params = vamodel.read_card(str(path))
    assert name == "chatrim_va_tt"
    assert params == {"a0": 1600, "p1": 49e3, "offset": 0, "lsb": 0.586e-3, "noise_white": 9.5e-9}
    copy = vamodel.card_with(str(path), str(tmp_path / "copy.mod"), offset=-1.25e-3)
    assert vamodel.read_card(copy) == ("chatrim_va_tt", dict(params, offset=-1.25e-3))


def test_card_of_an_unknown_parameter_fails(tmp_path):
    path = tmp_path / "card.mod"
    path.write_text(CARD)
    with pytest.raises(vamodel.ViewError):
        vamodel.card_with(str(path), str(tmp_path / "copy.mod"), trim=1)


@pytest.mark.parametrize("text", [
    "",
    CARD.replace("chatrim_va\n", "other\n"),
    CARD.replace("offset=0", "offset=zero"),
    CARD.replace("p1=49e3", "p1 49e3"),
    CARD.replace("p1=49e3", "p1=nan"),
    CARD + ".model chatrim_va_tt chatrim_va offset=0\n",
    "+ a0=1\n" + CARD,
    CARD + "r1 a b 1k\n",
])
def test_garbled_card_fails(tmp_path, text):
    path = tmp_path / "card.mod"
    path.write_text(text)
    with pytest.raises(vamodel.ViewError):
        vamodel.read_card(str(path))


def test_missing_card_fails(tmp_path):
    with pytest.raises(vamodel.ViewError):
        vamodel.read_card(str(tmp_path / "none.mod"))


# the module's network

def test_network_at_low_frequency_is_the_divider():
    freq = np.array([1.0])
    closed, into, loop = vamodel.network(freq, np.array([1e6]), NETWORK)
    assert abs(closed[0]) == pytest.approx(4.0, rel=1e-4)
    assert abs(into[0]) == pytest.approx(1.0, rel=1e-6)
    assert loop[0].real == pytest.approx(1e6 / 4, rel=1e-4)


def test_network_loop_of_an_integrator_crosses_at_gbw_times_beta():
    # gain 2 pi 400 MHz / s, beta 1/4 and the capacitors kept small: crossover near 100 MHz
    params = dict(NETWORK, cf=1e-18, cinm=1e-18, cdiff=1e-18, cin=1e-18)
    freq = np.logspace(6, 9, 301)
    _, _, loop = vamodel.network(freq, 400e6 / (1j * freq), params)
    crossing = freq[np.argmin(np.abs(np.abs(loop) - 1))]
    assert crossing == pytest.approx(100e6, rel=0.03)


def test_open_loop_of_the_card():
    params = {"a0": 1000, "p1": 1e4, "pm": 1e8, "zm": 1e8, "pf": 1e9, "zf": 1e9, "wn": 1e12, "zeta": 1,
              "zr": 1e15}
    gain = vamodel.open_loop(np.array([1.0, 1e4, 1e6]), params)
    assert abs(gain[0]) == pytest.approx(1000, rel=1e-4)
    assert abs(gain[1]) == pytest.approx(1000 / math.sqrt(2), rel=1e-3)
    assert np.degrees(np.angle(gain[2])) == pytest.approx(-89.4, abs=0.1)


def test_fit_network_finds_the_network_that_made_the_data():
    freq = np.logspace(5, math.log10(2e8), 120)
    gain = 3767 / (1 + 1j * freq / 22e3)
    closed, into, loop = vamodel.network(freq, gain, NETWORK)
    fitted, misfit = vamodel.fit_network(freq, gain, closed, into, loop, 6e3, 2e3, 1e8)
    assert misfit < 1e-3
    again = vamodel.network(freq, gain, dict(fitted, rtop=6e3, rbot=2e3))
    for model, target in zip(again, (closed, into, loop)):
        assert np.max(np.abs(model / target - 1)) < 5e-3


def test_fit_network_of_garbled_data_fails():
    freq = np.logspace(5, 8, 50)
    gain = 3767 / (1 + 1j * freq / 22e3)
    closed, into, loop = vamodel.network(freq, gain, NETWORK)
    closed[10] = np.nan
    with pytest.raises(vamodel.ViewError):
        vamodel.fit_network(freq, gain, closed, into, loop, 6e3, 2e3, 1e8)
    with pytest.raises(vamodel.ViewError):
        vamodel.fit_network(freq[:4], gain[:4], closed[:4], into[:4], loop[:4], 6e3, 2e3, 1e8)


def test_error_pct():
    assert vamodel.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert vamodel.error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert vamodel.error_pct(20.0, 10.0) == pytest.approx(100.0)
    with pytest.raises(vamodel.ViewError):
        vamodel.error_pct(1.0, 0.0)
