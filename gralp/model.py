"""Model of Gralp's output and noise: the clamp's equations with physical parameters.

The feedback element, MP for a current out of pip and MN for one into it, anti-parallel between
pip and xp, each in subthreshold with its body held by a follower:

    I_el(V) = Is_p (exp(V / (n_p VT)) - 1) - Is_n (exp(-V / (n_n VT)) - 1),   V = xp - pip

Both terms' "- 1" make the crossover dead zone: about V = 0 the element is a conductance
Is_p / (n_p VT) + Is_n / (n_n VT). The clamp holds pip at vcmd + e, and the element carries the
cell current I (out of pip) less the net junction leakage into pip:

    I_el = I - I_leak,      outp = xp = vcmd + e + V(I_el)

(no DC current flows in the output resistor). Input-referred noise over f1 .. f2, from the
element's and the cell's shot and thermal noise and the amplifier's input voltage noise e_n
across the capacitance at pip:

    S_i(f) = 2 q |I_el| + 4 k T / R_cell + (2 pi f C_in e_n)^2
    i_rms  = sqrt((2 q |I_el| + 4 k T / R_cell) (f2 - f1) + (2 pi C_in e_n)^2 (f2^3 - f1^3) / 3)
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


def params_from(values: dict) -> Params:
    """Params from a mapping of names to numbers (or their text); a missing or garbled one
    raises ModelError."""
    got = {}
    for f in fields(Params):
        if f.name not in values:
            raise ModelError(f"parameter {f.name} is missing")
        try:
            got[f.name] = float(values[f.name])
        except (TypeError, ValueError):
            raise ModelError(f"parameter {f.name} is not a number: {values[f.name]!r}") from None
    return Params(**got)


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


def input_noise(i_el: float, r_cell: float, c_in: float, en: float, temp_c: float,
                f1: float, f2: float) -> float:
    """Input-referred noise current (A rms) over f1 .. f2 (Hz): shot noise of i_el (A), thermal
    noise of r_cell (Ohm), and en (V/rtHz, white) across c_in (F)."""
    if not (0 < f1 < f2 and r_cell > 0 and c_in >= 0 and en >= 0):
        raise ModelError("noise: need 0 < f1 < f2, r_cell > 0, c_in >= 0, en >= 0")
    t = temp_c + zero_Celsius
    white = 2 * elementary_charge * abs(i_el) + 4 * Boltzmann * t / r_cell
    rising = (2 * math.pi * c_in * en) ** 2 * (f2 ** 3 - f1 ** 3) / 3
    return math.sqrt(white * (f2 - f1) + rising)
