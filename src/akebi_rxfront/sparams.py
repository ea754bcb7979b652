"""Input match and two-port stability."""

import numpy as np
from skrf.network import y2s, z2s

from ._checks import finite_array, finite_scalar

# Reported for an exactly matched load instead of -inf dB.
S11_FLOOR_DB = -300.0


def _reference(z0):
    z0 = finite_scalar(z0, "z0")
    if z0 <= 0:
        raise ValueError(f"z0 must be positive, got {z0}")
    return z0


def _two_port(matrix, name):
    matrix = finite_array(matrix, name, dtype=complex, ndim=3)
    if matrix.shape[1:] != (2, 2):
        raise ValueError(f"{name} must have shape (N, 2, 2), got {matrix.shape}")
    return matrix


def s11_db_from_zin(zin, z0=50.0):
    """S11 in dB for an input impedance, floored at S11_FLOOR_DB for a perfect match."""
    zin = finite_array(zin, "zin", dtype=complex)
    z0 = _reference(z0)
    if np.any(zin == -z0):
        raise ValueError(f"zin = -{z0:g} ohm has no finite reflection coefficient")
    gamma = (zin - z0) / (zin + z0)
    magnitude = np.maximum(np.abs(gamma), 10 ** (S11_FLOOR_DB / 20))
    s11_db = 20 * np.log10(magnitude)
    return float(s11_db) if s11_db.ndim == 0 else s11_db


def s_from_z(z, z0=50.0):
    return z2s(_two_port(z, "z"), _reference(z0))


def s_from_y(y, z0=50.0):
    return y2s(_two_port(y, "y"), _reference(z0))


def mu_edwards_sinsky(s):
    """Edwards-Sinsky mu at every frequency point."""
    s = _two_port(s, "s")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    if np.any(np.isnan(mu)):
        raise ValueError("mu is undefined (|S11| = 1 with a zero denominator)")
    return mu


def mu_min(freq, s, f_low, f_high):
    """Least mu over f_low <= f <= f_high and the frequency where it occurs."""
    freq = finite_array(freq, "freq", ndim=1)
    s = _two_port(s, "s")
    if freq.size != s.shape[0]:
        raise ValueError(f"{freq.size} frequencies but {s.shape[0]} S matrices")
    f_low = finite_scalar(f_low, "f_low")
    f_high = finite_scalar(f_high, "f_high")
    if f_high < f_low:
        raise ValueError(f"band [{f_low:g}, {f_high:g}] is reversed")
    band = (freq >= f_low) & (freq <= f_high)
    if not np.any(band):
        raise ValueError(f"no frequency points in [{f_low:g}, {f_high:g}] Hz")

    mu = mu_edwards_sinsky(s[band])
    worst = int(np.argmin(mu))
    return float(mu[worst]), float(freq[band][worst])
