"""Cascade model of the front end: gain, DSB noise figure, IIP3 and compression."""

from dataclasses import dataclass

import numpy as np

from ._checks import finite_complex, finite_scalar
from .gain import rf_source_peak_v
from .noise import friis

R_SOURCE = 50.0


@dataclass(frozen=True)
class Stage:
    """One stage of the chain, from its input node to its output node.

    The first stage's input is the source EMF. Gains are linear voltage ratios,
    iip3_v is the peak amplitude of each of two tones at the stage's input at
    the third-order intercept, and available_gain is a power ratio. The last
    stage's available gain does not enter the cascade and may be left out.
    """

    name: str
    gain: float
    iip3_v: float
    noise_factor: float
    available_gain: float = None

    def __post_init__(self):
        for field in ("gain", "iip3_v", "available_gain"):
            if field == "available_gain" and self.available_gain is None:
                continue
            value = finite_scalar(getattr(self, field), f"{self.name}.{field}")
            if value <= 0:
                raise ValueError(f"{self.name}.{field} must be positive, got {value}")
            object.__setattr__(self, field, value)
        factor = finite_scalar(self.noise_factor, f"{self.name}.noise_factor")
        if factor < 1:
            raise ValueError(f"{self.name}.noise_factor must be at least 1, got {factor}")
        object.__setattr__(self, "noise_factor", factor)


# equations

def cascade_gain(gains):
    """A = A_1 A_2 ... A_n"""
    return float(np.prod([finite_scalar(gain, "gain") for gain in gains]))


def loaded_voltage(v_open, z_out, z_in):
    """V = V_oc Z_in / (Z_in + Z_out), the open-circuit voltage of a source across the load it drives"""
    v_open = finite_complex(v_open, "v_open")
    z_out = finite_complex(z_out, "z_out")
    z_in = finite_complex(z_in, "z_in")
    if z_in + z_out == 0:
        raise ValueError(f"z_in {z_in} and z_out {z_out} are in series resonance")
    return v_open * z_in / (z_in + z_out)


def cascade_iip3_v(gains, iip3s):
    """Input-referred intercept: 1/A_IP3^2 = sum over k of (A_1 ... A_k-1)^2 / A_IP3,k^2"""
    if len(gains) != len(iip3s) or not gains:
        raise ValueError(f"{len(gains)} gains against {len(iip3s)} intercepts")
    total = 0.0
    ahead = 1.0
    for gain, iip3 in zip(gains, iip3s):
        total += ahead**2 / finite_scalar(iip3, "iip3") ** 2
        ahead *= finite_scalar(gain, "gain")
    return float(1 / np.sqrt(total))


def intercept_v(input_peak, fundamental_peak, im3_peak):
    """Third-order intercept at the input from one two-tone reading.

    IM3 rises 3 dB for 1 dB of input, so A_IP3 = A_in sqrt(A_fund / A_IM3).
    """
    values = [finite_scalar(value, name) for value, name in
              ((input_peak, "input_peak"), (fundamental_peak, "fundamental_peak"), (im3_peak, "im3_peak"))]
    if min(values) <= 0:
        raise ValueError("two-tone amplitudes must be positive")
    input_peak, fundamental_peak, im3_peak = values
    return float(input_peak * np.sqrt(fundamental_peak / im3_peak))


def compression_db(input_dbm, iip3_dbm):
    """Gain drop of a third-order stage: -20 log10(1 - P_in / P_IIP3)"""
    ratio = 10 ** ((finite_scalar(input_dbm, "input_dbm") - finite_scalar(iip3_dbm, "iip3_dbm")) / 10)
    if ratio >= 1:
        raise ValueError(f"{input_dbm} dBm is past the intercept at {iip3_dbm} dBm")
    return float(-20 * np.log10(1 - ratio))


def emf_to_dbm(emf_peak, r_source=R_SOURCE):
    """Available power of a source with this EMF peak: E^2 / 8 R_s"""
    emf_peak = finite_scalar(emf_peak, "emf_peak")
    if emf_peak <= 0:
        raise ValueError(f"emf_peak must be positive, got {emf_peak}")
    return float(10 * np.log10(emf_peak**2 / (8 * r_source) / 1e-3))


def dbm_to_emf(p_dbm, r_source=R_SOURCE):
    return float(rf_source_peak_v(p_dbm, r_source))


# the chain

@dataclass(frozen=True)
class Cascade:
    stages: tuple

    def __post_init__(self):
        if not self.stages or not all(isinstance(stage, Stage) for stage in self.stages):
            raise ValueError("a cascade needs one or more stages")

    @property
    def gain_db(self):
        return 20 * np.log10(cascade_gain([stage.gain for stage in self.stages]))

    @property
    def iip3_dbm(self):
        emf = cascade_iip3_v([stage.gain for stage in self.stages], [stage.iip3_v for stage in self.stages])
        return emf_to_dbm(emf)

    @property
    def noise_factor(self):
        """F = F_1 + (F_2 - 1)/G_1 + (F_3 - 1)/(G_1 G_2) + ..."""
        ahead = self.stages[:-1]
        missing = [stage.name for stage in ahead if stage.available_gain is None]
        if missing:
            raise ValueError(f"no available gain for {', '.join(missing)}")
        return friis([stage.noise_factor for stage in self.stages], [stage.available_gain for stage in ahead])

    @property
    def nf_db(self):
        return float(10 * np.log10(self.noise_factor))

    def compression_db(self, input_dbm):
        return compression_db(input_dbm, self.iip3_dbm)


STAGE_KEYS = ("gain_db", "iip3_dbv", "nf_db")


def stage_from_parameters(name, parameters, last=False):
    """A stage from its bench figures in dB: gain, IIP3 (dBV peak a tone at its input), NF
    and, unless it is the last stage, available gain.

    Every key must be there and be a finite number.
    """
    keys = STAGE_KEYS if last else STAGE_KEYS + ("available_gain_db",)
    missing = [f"{name}_{key}" for key in keys if f"{name}_{key}" not in parameters]
    if missing:
        raise ValueError(f"stage {name} lacks {', '.join(missing)}")
    values = {key: finite_scalar(parameters[f"{name}_{key}"], f"{name}_{key}") for key in keys}
    return Stage(
        name=name,
        gain=10 ** (values["gain_db"] / 20),
        iip3_v=10 ** (values["iip3_dbv"] / 20),
        noise_factor=10 ** (values["nf_db"] / 10),
        available_gain=None if last else 10 ** (values["available_gain_db"] / 10),
    )


def front_end(parameters):
    """The LNA and the mixer with its IF buffer, from the bench's stage figures."""
    return Cascade((stage_from_parameters("lna", parameters), stage_from_parameters("mix", parameters, last=True)))
