"""Mixer-and-buffer gain predicted from the TM=01 static gain."""

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from ._checks import finite_scalar

# fundamental of a hard-switched LO
SWITCHING_DB = 20 * math.log10(2 / math.pi)

# small-signal responses of the tm_factors bench at one frequency
RESPONSES = ("mixin", "ifout", "emit", "quad", "quad_injected", "ifout_injected")


@dataclass(frozen=True)
class PredictionConstants:
    """Correction factors in dB, each 20 log10 of a transfer ratio, so a loss is negative.

    lo_transition_db, parasitic_db and tg_loss_db are losses and must not be positive.
    A positive value there is almost always a loss typed with the wrong sign.
    """

    lo_transition_db: float
    parasitic_db: float
    if_response_db: float
    input_response_db: float
    tg_loss_db: float

    def __post_init__(self):
        for field in fields(self):
            object.__setattr__(self, field.name, finite_scalar(getattr(self, field.name), field.name))
        for name in ("lo_transition_db", "parasitic_db", "tg_loss_db"):
            if getattr(self, name) > 0:
                raise ValueError(f"{name} = {getattr(self, name)} dB is a gain, but a loss must be entered as a negative dB value")


def load_constants(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        with path.open("rb") as file:
            table = tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None

    names = {field.name for field in fields(PredictionConstants)}
    missing = sorted(names - table.keys())
    unknown = sorted(table.keys() - names)
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if unknown:
        raise ValueError(f"{path}: unknown key(s) {', '.join(unknown)}")
    for name, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path}: {name} must be a number, got {value!r}")
    try:
        return PredictionConstants(**table)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def predict_gain_db(static_gain_db, constants):
    """RF-path conversion gain from the static gain. The TG is in the static path only, so its loss is removed."""
    if not isinstance(constants, PredictionConstants):
        raise ValueError(f"constants must be PredictionConstants, got {type(constants).__name__}")
    c = constants
    return (
        finite_scalar(static_gain_db, "static_gain_db")
        + SWITCHING_DB
        + c.lo_transition_db
        + c.parasitic_db
        + c.if_response_db
        + c.input_response_db
        - c.tg_loss_db
    )


def prediction_error_db(predicted_db, measured_db):
    return abs(finite_scalar(predicted_db, "predicted_db") - finite_scalar(measured_db, "measured_db"))


def _db(ratio):
    return 20 * math.log10(ratio)


def small_signal_factors(low, intermediate, rf):
    """Static mixer gain and four of the factors from the TM=01 AC responses at 10 MHz, 250 MHz and 2.45 GHz.

    Each point maps every name in RESPONSES to a complex value: node voltages per volt
    of ATEST source for the first four, per ampere of test current across the quad
    collectors for the last two. R_E is not needed because it cancels between frequencies.
    """
    points = {}
    for label, point in (("low", low), ("intermediate", intermediate), ("rf", rf)):
        missing = [name for name in RESPONSES if name not in point]
        if missing:
            raise ValueError(f"{label}: missing {', '.join(missing)}")
        values = {name: complex(point[name]) for name in RESPONSES}
        for name, value in values.items():
            if not np.isfinite(value) or value == 0:
                raise ValueError(f"{label}: {name} must be finite and non-zero, got {value}")
        points[label] = values
    low, intermediate, rf = points["low"], points["intermediate"], points["rf"]

    def quad_current(point):
        return point["quad"] / point["quad_injected"] / point["emit"]

    def input_network(point):
        return point["emit"] / point["mixin"]

    # The IF response is taken from the test current and not from MIXIN, because the input
    # network rises by about 1 dB from 10 to 250 MHz and that belongs to the input response alone.
    return {
        "tg_loss_db": _db(abs(low["mixin"])),
        "static_mixer_db": _db(abs(low["ifout"] / low["mixin"])),
        "if_response_db": _db(abs(intermediate["ifout_injected"] / low["ifout_injected"])),
        "input_response_db": _db(abs(input_network(rf) / input_network(low))),
        "parasitic_db": _db(abs(quad_current(rf) / quad_current(low))),
    }
