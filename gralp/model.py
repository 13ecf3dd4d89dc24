"""Model of Gralp's output and noise: the clamp's equations with physical parameters.

The feedback element, MP for a current out of pip and MN for one into it, anti-parallel between
pip and xp, each in subthreshold with its body held by a follower:

    I_el(V) = Is_p (exp(V / (n_p VT)) - 1) - Is_n (exp(-V / (n_n VT)) - 1),   V = xp - pip

Both terms' "- 1" make the crossover dead zone: about V = 0 the element is a conductance
Is_p / (n_p VT) + Is_n / (n_n VT). The clamp holds pip at vcmd + e, and the element carries the
cell current I (out of pip) less the net junction leakage into pip:

    I_el = I - I_leak,      outp = xp = vcmd + e + V(I_el)

(no DC current flows in the output resistor). Input-referred noise, with g = |I_el| / (n VT) the
element's conductance at its current: the element's and the cell's shot and thermal noise, the
amplifier's input voltage noise e_n across everything at pip (the source's 1/R_cell and C_s and
the feedback's g and Cf, C_in = C_s + Cf, as for any transimpedance amplifier), and the common-
mode loop's output noise v_cm, which the clamp leaves on outn alone, so that 2 v_cm reaches the
reading and reads through the feedback's admittance, as v_cm (g + j 2 pi f Cf):

    S_i(f) = 2 q |I_el| + 4 k T / R_cell + S_en(f) ((g + 1/R_cell)^2 + (2 pi f C_in)^2)
             + S_vcm(f) (g^2 + (2 pi f Cf)^2)

S_en and S_vcm are the amplifier's spectra as its block run gives them (flicker noise fills the
band, so no white-and-corner pair describes them), interpolated in log f; i_rms is the integral
of S_i over f1 .. f2.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius
from scipy.optimize import brentq

V_BRACKET = 2.0   # V, the largest |V| searched for the element's voltage


class ModelError(ValueError):
    """A parameter of the model is missing, not a number or out of its physical range."""


def thermal_voltage(temp_c: float) -> float:
    """VT = k T / q, V."""
    return Boltzmann * (temp_c + zero_Celsius) / elementary_charge


@dataclass(frozen=True)
class Params:
    """The model's parameters at one corner (SI units)."""

    temp_c: float     # C
    n_pos: float      # slope factor of the element for I > 0 (MP)
    is_pos: float     # A, its saturation current
    n_neg: float      # slope factor for I < 0 (MN)
    is_neg: float     # A
    e_v: float        # V, pip - vcmd (the pipette offset at the code in use)
    leak_a: float     # A, net junction current into pip

    def __post_init__(self):
        for f in fields(self):
            x = getattr(self, f.name)
            if not isinstance(x, (int, float)) or not math.isfinite(x):
                raise ModelError(f"parameter {f.name} is not a finite number: {x!r}")
        for name in ("n_pos", "n_neg", "is_pos", "is_neg"):
            if not getattr(self, name) > 0:
                raise ModelError(f"parameter {name} must be positive: {getattr(self, name)!r}")
        if not -zero_Celsius < self.temp_c < 200:
            raise ModelError(f"temperature {self.temp_c!r} C is out of range")


def _numbers(cls, values: dict) -> dict:
    got = {}
    for f in fields(cls):
        if f.name not in values:
            raise ModelError(f"parameter {f.name} is missing")
        try:
            got[f.name] = float(values[f.name])
        except (TypeError, ValueError):
            raise ModelError(f"parameter {f.name} is not a number: {values[f.name]!r}") from None
    return got


def params_from(values: dict) -> Params:
    """Params from a mapping of names to numbers (or their text); a missing or garbled one
    raises ModelError."""
    return Params(**_numbers(Params, values))


def element_current(v: float, p: Params) -> float:
    """I_el (A) at the element's voltage V = xp - pip (V)."""
    vt = thermal_voltage(p.temp_c)
    return (p.is_pos * math.expm1(v / (p.n_pos * vt))
            - p.is_neg * math.expm1(-v / (p.n_neg * vt)))


def element_voltage(i_el: float, p: Params) -> float:
    """V = xp - pip (V) at which the element carries i_el (A): the law's inverse."""
    if i_el == 0:
        return 0.0
    lo, hi = (0.0, V_BRACKET) if i_el > 0 else (-V_BRACKET, 0.0)
    f = lambda v: element_current(v, p) - i_el
    if f(lo) * f(hi) > 0:
        raise ModelError(f"{i_el:.4g} A is beyond the element's law within {V_BRACKET} V")
    return brentq(f, lo, hi, xtol=1e-12, rtol=1e-12)


def outp(i, p: Params, vcmd: float):
    """The positive output (V) at cell currents i (A, out of pip; scalar or array)."""
    i = np.asarray(i, dtype=float)
    v = np.vectorize(lambda x: element_voltage(x - p.leak_a, p))(i)
    out = vcmd + p.e_v + v
    return float(out) if out.ndim == 0 else out


def fit_polarity(i1: float, v1: float, i2: float, v2: float, vt: float) -> tuple[float, float]:
    """n and Is of one polarity from the element's voltages v1, v2 at currents i1, i2 of that
    polarity (the "- 1" of the law neglected: |V| >> n VT there)."""
    if not (i1 * i2 > 0 and v1 * i1 > 0 and v2 * i2 > 0 and abs(i2) != abs(i1)):
        raise ModelError(f"no law through {v1:.6g} V at {i1:.4g} A and {v2:.6g} V at {i2:.4g} A")
    nvt = (abs(v2) - abs(v1)) / math.log(abs(i2) / abs(i1))
    if not nvt > 0:
        raise ModelError(f"the element's voltage does not grow with its current: "
                         f"{v1:.6g} V at {i1:.4g} A, {v2:.6g} V at {i2:.4g} A")
    return nvt / vt, abs(i1) * math.exp(-abs(v1) / nvt)


@dataclass(frozen=True)
class NoiseParams:
    """The amplifier's noise at one corner: C_in and Cf (F) and the densities (V/rtHz) of e_n and
    v_cm at the frequencies freq (Hz, rising)."""

    c_in: float
    c_f: float
    freq: tuple
    en: tuple
    vcm: tuple

    def __post_init__(self):
        for name in ("c_in", "c_f"):
            x = getattr(self, name)
            if not (isinstance(x, (int, float)) and math.isfinite(x) and x >= 0):
                raise ModelError(f"noise parameter {name} is not a finite number >= 0: {x!r}")
        for name in ("freq", "en", "vcm"):
            x = getattr(self, name)
            if not (isinstance(x, tuple) and len(x) >= 2
                    and all(isinstance(v, (int, float)) and math.isfinite(v) and v >= 0
                            for v in x)):
                raise ModelError(f"noise parameter {name} is not two or more finite numbers "
                                 f">= 0: {x!r}")
        if not len(self.freq) == len(self.en) == len(self.vcm):
            raise ModelError("noise parameters freq, en and vcm differ in length")
        if not (self.freq[0] > 0 and all(b > a for a, b in zip(self.freq, self.freq[1:]))):
            raise ModelError("noise parameter freq is not positive and rising")


def noise_from(values: dict) -> NoiseParams:
    """NoiseParams from a mapping (c_in and c_f numbers, freq, en and vcm lists of numbers); a
    missing or garbled one raises ModelError."""
    got = {}
    for name in ("c_in", "c_f", "freq", "en", "vcm"):
        if name not in values:
            raise ModelError(f"noise parameter {name} is missing")
        try:
            got[name] = (float(values[name]) if name.startswith("c_")
                         else tuple(float(v) for v in values[name]))
        except (TypeError, ValueError):
            raise ModelError(f"noise parameter {name} is not a number or a list of numbers: "
                             f"{values[name]!r}") from None
    return NoiseParams(**got)


def amplifier_psd(f, noise: NoiseParams):
    """S_en(f) and S_vcm(f), V^2/Hz, interpolated in log f within the block run's band."""
    f = np.asarray(f, dtype=float)
    lo, hi = noise.freq[0], noise.freq[-1]
    if np.any(f < lo * (1 - 1e-9)) or np.any(f > hi * (1 + 1e-9)):
        raise ModelError(f"noise asked outside the amplifier's spectra ({lo:g} - {hi:g} Hz)")
    x, lf = np.log(f), np.log(noise.freq)
    return (np.interp(x, lf, np.square(noise.en)), np.interp(x, lf, np.square(noise.vcm)))


def current_noise_psd(f, i_el: float, n: float, r_cell: float, temp_c: float,
                      noise: NoiseParams):
    """S_i(f), A^2/Hz, at the element's current i_el (A) and slope factor n."""
    if not (r_cell > 0 and n > 0):
        raise ModelError("noise: need r_cell > 0 and n > 0")
    f = np.asarray(f, dtype=float)
    g = abs(i_el) / (n * thermal_voltage(temp_c))
    white = 2 * elementary_charge * abs(i_el) + 4 * Boltzmann * (temp_c + zero_Celsius) / r_cell
    s_en, s_cm = amplifier_psd(f, noise)
    w = 2 * math.pi * f
    return (white + s_en * ((g + 1 / r_cell) ** 2 + (w * noise.c_in) ** 2)
            + s_cm * (g ** 2 + (w * noise.c_f) ** 2))


def input_noise(i_el: float, n: float, r_cell: float, temp_c: float, noise: NoiseParams,
                f1: float, f2: float, points: int = 4001) -> float:
    """Input-referred noise current (A rms) over f1 .. f2 (Hz): the integral of S_i(f) on a
    grid of points spaced evenly in log f."""
    if not 0 < f1 < f2:
        raise ModelError("noise: need 0 < f1 < f2")
    f = np.geomspace(f1, f2, points)
    return math.sqrt(float(np.trapezoid(current_noise_psd(f, i_el, n, r_cell, temp_c, noise), f)))
