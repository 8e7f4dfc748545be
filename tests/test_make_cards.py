import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "views")]

import make_cards  # noqa: E402

FIGURES = {name: 1.0 for name in make_cards.CARD_FIGURES}
FIGURES.update({
    "card_crossover_mhz": 20.75, "transistor_crossover_mhz": 20.81, "card_pm_deg": 75.06,
    "transistor_pm_deg": 75.51, "ugf_mhz": 78.5, "transistor_ugf_mhz": 78.4,
    "card_cf_ff": 1100.0, "card_supply_ua": 1075.0, "card_offset_mv": -0.09, "card_lsb_mv": 0.586,
    "card_slope_rise_v_us": 31.0, "card_noise_white_nv": 9.5, "card_noise_corner_khz": 70.0,
})


LIMITS = [10.0, 3.0, 10.0]


def test_a_fit_within_the_tolerances_is_taken():
    assert make_cards.refusal(FIGURES, LIMITS) is None


@pytest.mark.parametrize("changes, words", [
    ({"card_crossover_mhz": 23.0}, "crossover"),
    ({"transistor_crossover_mhz": 24.0}, "crossover"),
    ({"card_pm_deg": 79.0}, "phase margin"),
    ({"transistor_pm_deg": 79.0}, "phase margin"),
    ({"ugf_mhz": 261.0}, "UGF"),
])
def test_a_fit_outside_a_tolerance_is_refused(changes, words):
    assert words in make_cards.refusal(dict(FIGURES, **changes), LIMITS)


def test_parameters_take_the_module_units():
    params = make_cards.parameters(FIGURES, 0.0147, 0.579)
    assert params["cf"] == pytest.approx(1.1e-12)
    assert params["idd"] == pytest.approx(1.065e-3)
    assert params["offset"] == pytest.approx(-0.09e-3)
    assert params["lsb"] == pytest.approx(0.586e-3)
    assert params["sr_rise"] == pytest.approx(31e6)
    assert params["ipd"] == pytest.approx(14.7e-9)
    assert params["tau_wake"] == pytest.approx(0.579e-6 / 6.9078, rel=1e-4)
    assert params["noise_white"] == pytest.approx(9.5e-9)
    assert params["noise_corner"] == pytest.approx(70e3)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("card_a0 = 3767\n")
    with pytest.raises(make_cards.CardError):
        make_cards.read_log(str(log))
    with pytest.raises(make_cards.CardError):
        make_cards.read_log(str(tmp_path / "none.log"))


def test_tolerances_are_the_rows_of_the_configuration():
    assert make_cards.tolerances() == LIMITS


@pytest.mark.parametrize("text", [
    '[[spec]]\nname = "vamodel_crossover_error"\nmax = 10\n',
    '[[spec]]\nname = "vamodel_crossover_error"\nmax = 10\n[[spec]]\nname = "vamodel_pm_error"\nmin = 3\n'
    '[[spec]]\nname = "model_ugf_error"\nmax = 10\n',
    "[[spec]\nname =",
])
def test_tolerances_of_a_short_or_garbled_configuration_fail(tmp_path, text):
    config = tmp_path / "chatrim.toml"
    config.write_text(text)
    with pytest.raises(make_cards.CardError):
        make_cards.tolerances(str(config))
    with pytest.raises(make_cards.CardError):
        make_cards.tolerances(str(tmp_path / "none.toml"))
