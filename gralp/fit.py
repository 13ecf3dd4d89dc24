"""Two-point fit of the log law per polarity, at Vclamp 0 with the trimmed code.

With readings R1, R2 at the applied currents |I1| = 100 pA and |I2| = 10 nA of one polarity,

    n VT = (|R2| - |R1|) / 2 / ln(|I2| / |I1|),    Is = |I1| exp(-|R1| / (2 n VT)),

and n = n VT / VT at the trim temperature. The constant part of the reading, 2 (e - dcm), falls
out of n VT and goes into Is, so the readout |I| = Is exp(|R| / (2 n VT)) holds it.

Where the tester reads logref's references, the same two points also give the referenced law's
two constants (gralp.references): with L_k = (ln(|I_k| / Iref_s) - ln M_s) / ln K at point k,

    |R_k| / 2 - V_s,k - L_k dV_s,k = c_s - L_k d_s,

c_s a voltage (the copies' Vt against the element's, e - dcm at 27 C) and d_s the scale pair's
offset (volts, constant over temperature, so the readout's scale is dV_s - d_s): two points give
both. V_s and dV_s go into the record as the means of their two readings.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

from . import references
from .record import Polarity, Reference
from .tester import Point, References, Tester

FIT_VCLAMP = 0.0       # V
FIT_CELL = 0           # current source with 1 GOhm returned to vcmd
FIT_CURRENTS = (100e-12, 10e-9)   # |I1|, |I2|, A
POLARITIES = (("pos", +1), ("neg", -1))


class FitError(Exception):
    """The readings do not give a log law (wrong sign, no slope)."""


def thermal_voltage(temp_c: float) -> float:
    """VT = k T / q, V."""
    return Boltzmann * (temp_c + zero_Celsius) / elementary_charge


@dataclass(frozen=True)
class PolarityFit:
    """One polarity's fit: the applied currents (signed, A), the readings (V) and the law."""

    i1: float
    r1: float
    i2: float
    r2: float
    law: Polarity
    ref: Reference | None = None


def fit_points(code: int) -> list[Point]:
    """The tester points of the fit: +I1, +I2, -I1, -I2 at Vclamp 0 on cell 0."""
    return [Point(FIT_VCLAMP, code, FIT_CELL, s * i)
            for _, s in POLARITIES for i in FIT_CURRENTS]


def fit_polarity(sign: int, i1: float, r1: float, i2: float, r2: float,
                 vt: float) -> Polarity:
    """n, n VT and Is of one polarity from two readings at the applied currents i1, i2."""
    name = "positive" if sign > 0 else "negative"
    for i, r in ((i1, r1), (i2, r2)):
        if math.copysign(1, i) != sign or i == 0:
            raise FitError(f"the {name} fit current {i:.4g} A has the wrong sign")
        if math.copysign(1, r) != sign or r == 0:
            raise FitError(f"the reading {r:.6g} V at {i:.4g} A has the wrong sign")
    nvt = (abs(r2) - abs(r1)) / 2 / math.log(abs(i2) / abs(i1))
    if not nvt > 0:
        raise FitError(f"the {name} readings do not grow with the current: "
                       f"{r1:.6g} V at {i1:.4g} A, {r2:.6g} V at {i2:.4g} A")
    is_a = abs(i1) * math.exp(-abs(r1) / (2 * nvt))
    return Polarity(n=nvt / vt, nvt_v=nvt, is_a=is_a)


def fit_reference(name: str, points: list[tuple[float, float, References]],
                  iref_a: float = references.iref()) -> Reference:
    """The referenced law of polarity name ('pos' or 'neg') from points (applied current A,
    reading V, references read there), with the designed K, M_s and this Iref_s: c_s and the
    scale pair's offset d_s, least squares over the points (exact for two)."""
    sign = dict(POLARITIES)[name]
    k, ln_m = references.K, references.ln_m(name)
    if len(points) < 2:
        raise FitError(f"the {name} references need two fit points, not {len(points)}")
    ls, ys, vs, dvs = [], [], [], []
    for i, r, refs in points:
        if refs is None:
            raise FitError(f"the tester read no references at the {name} fit point {i:.4g} A")
        if math.copysign(1, i) != sign or i == 0 or math.copysign(1, r) != sign or r == 0:
            raise FitError(f"the {name} fit point {i:.4g} A, {r:.6g} V has the wrong sign")
        v, dv = refs.of(sign)
        if not (v > 0 and dv > 0):
            raise FitError(f"the {name} references V_s {v:.6g} V, dV_s {dv:.6g} V are not both "
                           "positive")
        el = (math.log(abs(i) / iref_a) - ln_m) / math.log(k)
        ls.append(el)
        ys.append(abs(r) / 2 - v - el * dv)
        vs.append(v)
        dvs.append(dv)
    n = len(points)
    lm, ym = sum(ls) / n, sum(ys) / n
    sxx = sum((x - lm) ** 2 for x in ls)
    if not sxx > 1e-6:
        raise FitError(f"the {name} fit points are at one current: no scale to fit")
    # y_k = c - L_k d: the slope of y against L is -d
    d = -sum((x - lm) * (y - ym) for x, y in zip(ls, ys)) / sxx
    c = ym + lm * d
    return Reference(k=k, ln_m=ln_m, iref_a=iref_a, c_v=c, v_v=sum(vs) / n,
                     dv_v=sum(dvs) / n, d_v=d)


def fit(tester: Tester, code: int, temp_c: float) -> dict[str, PolarityFit]:
    """Measure the fit points with the trimmed code and fit each polarity; with the references
    too where the tester read them at every fit point.

    Uses the currents the tester reports as applied (i_true), not the nominal ones.
    """
    results = tester.measure(fit_points(code))
    vt = thermal_voltage(temp_c)
    fits = {}
    for k, (name, sign) in enumerate(POLARITIES):
        a, b = results[2 * k], results[2 * k + 1]
        law = fit_polarity(sign, a.i_true, a.reading, b.i_true, b.reading, vt)
        ref = None
        if a.refs is not None or b.refs is not None:
            ref = fit_reference(name, [(a.i_true, a.reading, a.refs),
                                       (b.i_true, b.reading, b.refs)])
        fits[name] = PolarityFit(a.i_true, a.reading, b.i_true, b.reading, law, ref)
    return fits
