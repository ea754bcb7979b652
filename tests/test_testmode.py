import dataclasses
import math

import pytest

from akebi_rxfront.testmode import (
    PredictionConstants,
    load_constants,
    predict_gain_db,
    prediction_error_db,
    small_signal_factors,
)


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


def synthetic_point(tg, emitter, parasitic, quad_impedance, transimpedance, emitter_resistance=80.0):
    """AC responses of an ideal chain: TG, input network, R_E, quad and IF network."""
    mixin = tg
    emit = mixin * emitter
    quad_current = emit / emitter_resistance * parasitic
    return {
        "mixin": mixin,
        "ifout": quad_current * transimpedance,
        "emit": emit,
        "quad": quad_current * quad_impedance,
        "quad_injected": quad_impedance,
        "ifout_injected": transimpedance,
    }


@pytest.mark.parametrize("emitter_resistance", [80.0, 95.0])
def test_small_signal_factors(emitter_resistance):
    low = synthetic_point(0.96, 0.67, 0.999, 795 - 4j, 785 - 5j, emitter_resistance)
    intermediate = synthetic_point(0.78 - 0.3j, 0.75 + 0.1j, 0.998 - 0.01j, 780 - 105j, 700 - 300j, emitter_resistance)
    rf = synthetic_point(0.36 - 0.16j, 0.5 + 0.6j, 0.9 - 0.3j, 280 - 396j, 180 - 427j, emitter_resistance)
    factors = small_signal_factors(low, intermediate, rf)

    assert factors["tg_loss_db"] == pytest.approx(20 * math.log10(0.96))
    assert factors["static_mixer_db"] == pytest.approx(20 * math.log10(0.67 * 0.999 * abs(785 - 5j) / emitter_resistance))
    assert factors["if_response_db"] == pytest.approx(20 * math.log10(abs(700 - 300j) / abs(785 - 5j)))
    assert factors["input_response_db"] == pytest.approx(20 * math.log10(abs(0.5 + 0.6j) / 0.67))
    # the quad's IF impedance and R_E both cancel
    assert factors["parasitic_db"] == pytest.approx(20 * math.log10(abs(0.9 - 0.3j) / 0.999))


def test_small_signal_factors_input_checks():
    point = synthetic_point(0.96, 0.67, 0.999, 795 - 4j, 785 - 5j)
    with pytest.raises(ValueError, match="rf: missing quad_injected"):
        small_signal_factors(point, point, {k: v for k, v in point.items() if k != "quad_injected"})
    with pytest.raises(ValueError, match="low: emit must be finite and non-zero"):
        small_signal_factors(dict(point, emit=0), point, point)
    with pytest.raises(ValueError, match="intermediate: ifout must be finite"):
        small_signal_factors(point, dict(point, ifout=complex("nan")), point)
