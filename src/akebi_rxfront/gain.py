"""Conversion gain and compression from transient runs."""

import numpy as np

from ._checks import finite_scalar
from .waveform import tone, tones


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


class TwoTone:
    """Two-tone figures: IIP3 on each side of the pair and at the worse side."""

    def __init__(self, iip3_low_dbm, iip3_high_dbm, fundamental_dbv, im3_dbv, gain_db):
        self.iip3_low_dbm = iip3_low_dbm
        self.iip3_high_dbm = iip3_high_dbm
        self.iip3_dbm = min(iip3_low_dbm, iip3_high_dbm)
        self.fundamental_dbv = fundamental_dbv
        self.im3_dbv = im3_dbv
        self.gain_db = gain_db


def two_tone(t, v_out, f_out, tone_dbm, t_start, t_stop, r_source=50.0):
    """Input-referred IIP3 from the output of a two-tone run.

    f_out holds the two output tones (f1 < f2). Each third-order product is
    read against its nearer tone, 2 f1 - f2 against f1 and 2 f2 - f1 against f2,
    and IIP3 = P_tone + (tone - IM3 in dB) / 2.
    """
    tone_dbm = finite_scalar(tone_dbm, "tone_dbm")
    f1, f2 = (finite_scalar(f, "f_out") for f in f_out)
    if not 0 < f1 < f2 or 2 * f1 - f2 <= 0:
        raise ValueError(f"need 0 < f1 < f2 < 2 f1, got {f1:g} and {f2:g}")
    freqs = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    a1, a2, low, high = np.abs(tones(t, v_out, freqs, t_start, t_stop))
    if min(a1, a2) == 0:
        raise ValueError("a fundamental tone is missing from the output")
    if min(low, high) == 0:
        raise ValueError("an IM3 product is exactly zero: no distortion to read")
    iip3_low = tone_dbm + 10 * np.log10(a1 / low)
    iip3_high = tone_dbm + 10 * np.log10(a2 / high)
    fundamental = np.sqrt(a1 * a2)
    return TwoTone(
        float(iip3_low), float(iip3_high),
        float(20 * np.log10(fundamental)), float(20 * np.log10(max(low, high))),
        float(20 * np.log10(fundamental / rf_source_peak_v(tone_dbm, r_source))),
    )
