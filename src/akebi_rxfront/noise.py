"""Mixer noise from a sweep of static LO states."""

import numpy as np

from ._checks import finite_array, scalar_or_array
from .waveform import resample_window, whole_periods

WEIGHT_SUM_TOLERANCE = 1e-6


def lo_state_weights(t, v_lo, states, freq, t_start, t_stop, points=None):
    """Time fraction the LO spends nearest each static state, in the order given.

    The window [t_start, t_stop) must hold whole LO periods.
    """
    states = finite_array(states, "states", ndim=1)
    if np.unique(states).size != states.size:
        raise ValueError("states must be distinct")
    cycles = whole_periods(freq, t_start, t_stop)
    if points is None:
        points = 1000 * cycles
    _, lo = resample_window(t, v_lo, t_start, t_stop, points)

    # bin edges halfway between sorted states
    order = np.argsort(states)
    ordered = states[order]
    edges = (ordered[1:] + ordered[:-1]) / 2
    counts = np.bincount(np.searchsorted(edges, lo), minlength=states.size)

    weights = np.empty(states.size)
    weights[order] = counts / lo.size
    return weights


def weighted_psd(weights, psds):
    """Sum of w_k S_k over the LO states."""
    weights = finite_array(weights, "weights", ndim=1)
    if np.any(weights < 0):
        raise ValueError("weights must not be negative")
    if abs(weights.sum() - 1) > WEIGHT_SUM_TOLERANCE:
        raise ValueError(f"weights sum to {weights.sum():.9g}, not 1")
    try:
        psds = np.asarray(psds, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("psds must be a list of equal-length numeric spectra") from None
    if psds.ndim == 0 or psds.shape[0] != weights.size:
        raise ValueError(f"{weights.size} weights but psds of shape {psds.shape}")

    # A NaN or negative spectrum comes from a failed noise run.
    for index, psd in enumerate(psds):
        if not np.all(np.isfinite(psd)):
            raise ValueError(f"PSD of state {index} holds NaN or infinite values")
        if np.any(psd < 0):
            raise ValueError(f"PSD of state {index} is negative")
    return scalar_or_array(np.tensordot(weights, psds, axes=1))


def _check_factor(factor):
    if np.any(factor < 1):
        raise ValueError(f"noise factor below 1 ({np.min(factor):.6g}), check the noise inputs")
    return scalar_or_array(factor)


def _positive(value, name):
    array = finite_array(value, name)
    if np.any(array <= 0):
        raise ValueError(f"{name} must be positive")
    return array


def _ratio(numerator, denominator, names):
    numerator = finite_array(numerator, names[0])
    denominator = _positive(denominator, names[1])
    if denominator.ndim and denominator.shape != numerator.shape:
        raise ValueError(f"{names[0]} has shape {numerator.shape} but {names[1]} has {denominator.shape}")
    return numerator / denominator


def noise_factor(s_total, s_source):
    """Total output noise over the part due to the source."""
    return _check_factor(_ratio(s_total, s_source, ("s_total", "s_source")))


def dsb_noise_factor(s_out, s_source_one_sideband):
    """DSB factor, where the source noise reaches the IF from both sidebands."""
    return _check_factor(_ratio(s_out, s_source_one_sideband, ("s_out", "s_source_one_sideband")) / 2)


def friis(factors, available_gains):
    """Cascade noise factor. A gain after the last stage is accepted and ignored."""
    factors = finite_array(factors, "factors", ndim=1)
    gains = finite_array(available_gains, "available_gains", ndim=1, allow_empty=True)
    if np.any(gains <= 0):
        raise ValueError("available_gains must be positive (linear, not dB)")
    if gains.size not in (factors.size - 1, factors.size):
        raise ValueError(f"{factors.size} stages need {factors.size - 1} or {factors.size} gains, got {gains.size}")
    if np.any(factors < 1):
        raise ValueError("every noise factor must be at least 1")
    return float(factors[0] + np.sum((factors[1:] - 1) / np.cumprod(gains[: factors.size - 1])))


def nf_db(factor):
    factor = finite_array(factor, "factor")
    return scalar_or_array(10 * np.log10(_check_factor(factor)))


def noise_parameters(z_source, factors):
    """Fit F = F_min + (R_n/G_s)|Y_s - Y_opt|^2 to noise factors at several source impedances.

    Returns (f_min, r_n, z_opt). The fit is linear in R_n, F_min - 2 R_n G_opt,
    -2 R_n B_opt and R_n |Y_opt|^2, so four or more well spread points are needed.
    """
    z_source = finite_array(z_source, "z_source", dtype=complex, ndim=1)
    factors = finite_array(factors, "factors", ndim=1)
    if z_source.size != factors.size:
        raise ValueError(f"{z_source.size} source impedances against {factors.size} noise factors")
    if z_source.size < 4:
        raise ValueError("need at least four source impedances")
    if np.any(z_source.real <= 0):
        raise ValueError("source resistances must be positive")
    if np.any(factors < 1):
        raise ValueError("noise factors must be at least 1")

    y = 1 / z_source
    g, b = y.real, y.imag
    design = np.column_stack([g**2 + b**2, g, b, np.ones_like(g)])
    solution, _, rank, _ = np.linalg.lstsq(design, factors * g, rcond=None)
    if rank < 4:
        raise ValueError("source impedances do not spread enough to fit four noise parameters")
    r_n, linear, imaginary, constant = solution
    if r_n <= 0:
        raise ValueError(f"fitted R_n is not positive ({r_n})")
    b_opt = -imaginary / (2 * r_n)
    g_squared = constant / r_n - b_opt**2
    if g_squared <= 0:
        raise ValueError("fitted optimum source conductance is not positive")
    g_opt = np.sqrt(g_squared)
    f_min = linear + 2 * r_n * g_opt
    return float(f_min), float(r_n), complex(1 / (g_opt + 1j * b_opt))


BOLTZMANN = 1.380649e-23


def thermal_psd(resistance, kelvin):
    """Open-circuit noise EMF density of a resistor, 4 k T R in V^2/Hz."""
    return float(4 * BOLTZMANN * _positive(kelvin, "kelvin") * _positive(resistance, "resistance"))


def available_gain(v_open, z_out, v_source, r_source):
    """Available power gain of a stage from its open-circuit output and output impedance.

    (|V_oc|^2 / 4 Re Z_out) over (|V_s|^2 / 4 R_s), with V_s the source EMF.
    """
    v_open = complex(finite_array(v_open, "v_open", dtype=complex, ndim=0))
    z_out = complex(finite_array(z_out, "z_out", dtype=complex, ndim=0))
    v_source = complex(finite_array(v_source, "v_source", dtype=complex, ndim=0))
    r_source = float(_positive(r_source, "r_source"))
    if z_out.real <= 0:
        raise ValueError(f"output resistance must be positive, got {z_out.real:.6g}")
    if v_source == 0:
        raise ValueError("v_source must not be zero")
    if v_open == 0:
        raise ValueError("no open-circuit output")
    return (abs(v_open) ** 2 / z_out.real) / (abs(v_source) ** 2 / r_source)
