import dataclasses
import math

import pytest

from akebi_rxfront.testmode import PredictionConstants, load_constants, predict_gain_db, prediction_error_db


def test_load_and_predict(cases):
    constants = load_constants(cases / "testmode_constants.toml")
    assert constants.tg_loss_db == -0.6
    # -2 dB static, -3.922 dB switching, -1.6 dB net corrections
    assert predict_gain_db(-2.0, constants) == pytest.approx(-7.52240, abs=1e-5)
    assert 20 * math.log10(2 / math.pi) == pytest.approx(-3.92240, abs=1e-5)


def test_tg_loss_is_divided_out(cases):
    constants = load_constants(cases / "testmode_constants.toml")
    lossier = dataclasses.replace(constants, tg_loss_db=-1.6)
    assert predict_gain_db(-2.0, lossier) - predict_gain_db(-2.0, constants) == pytest.approx(1.0)


def test_constants_are_frozen(cases):
    constants = load_constants(cases / "testmode_constants.toml")
    with pytest.raises(dataclasses.FrozenInstanceError):
        constants.parasitic_db = 0.0


@pytest.mark.parametrize(
    "name, message",
    [
        ("testmode_missing.toml", "no such file"),
        ("testmode_missing_key.toml", "missing tg_loss_db"),
        ("testmode_unknown_key.toml", "unknown key.*balun_loss_db"),
        ("testmode_positive_loss.toml", "tg_loss_db .* is a gain"),
        ("testmode_garbled.toml", "testmode_garbled.toml"),
        ("testmode_string_value.toml", "parasitic_db must be a number"),
    ],
)
def test_bad_constant_files(cases, name, message):
    with pytest.raises(ValueError, match=message):
        load_constants(cases / name)


def test_prediction_input_checks(cases):
    constants = load_constants(cases / "testmode_constants.toml")
    with pytest.raises(ValueError, match="static_gain_db"):
        predict_gain_db(float("nan"), constants)
    with pytest.raises(ValueError, match="PredictionConstants"):
        predict_gain_db(-2.0, {"tg_loss_db": -0.6})
    with pytest.raises(ValueError, match="finite"):
        PredictionConstants(-0.8, -0.5, -1.2, float("inf"), -0.6)


def test_prediction_error():
    assert prediction_error_db(-7.5, -8.25) == pytest.approx(0.75)
    assert prediction_error_db(-8.25, -7.5) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        prediction_error_db(-7.5, float("nan"))
