"""Mixer-and-buffer gain predicted from the TM=01 static gain."""

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from ._checks import finite_scalar

# fundamental of a hard-switched LO
SWITCHING_DB = 20 * math.log10(2 / math.pi)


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
