"""Conversion gain and compression from transient runs."""

import numpy as np

from ._checks import finite_scalar
from .waveform import tone


def rf_source_peak_v(p_dbm, r_source=50.0):
    """Open-circuit EMF peak of a source with available power p_dbm."""
    p_dbm = finite_scalar(p_dbm, "p_dbm")
    r_source = finite_scalar(r_source, "r_source")
    if r_source <= 0:
        raise ValueError(f"r_source must be positive, got {r_source}")
    power = 1e-3 * 10 ** (p_dbm / 10)
    return 2 * np.sqrt(2 * r_source * power)


def conversion_gain_db(t, v_if, f_if, source_peak_v, t_start, t_stop, points=None):
    """IF peak over RF source EMF peak, in dB."""
    source_peak_v = finite_scalar(source_peak_v, "source_peak_v")
    if source_peak_v <= 0:
        raise ValueError(f"source_peak_v must be positive, got {source_peak_v}")
    amplitude = abs(tone(t, v_if, f_if, t_start, t_stop, points))
    if amplitude == 0:
        raise ValueError(f"no IF tone at {f_if:g} Hz")
    return 20 * np.log10(amplitude / source_peak_v)


def compression_db(gain_small_db, gain_large_db):
    return abs(finite_scalar(gain_small_db, "gain_small_db") - finite_scalar(gain_large_db, "gain_large_db"))
