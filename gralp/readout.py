"""Readout: the whole-cell current from a reading and the trim record.

The polarity is the sign of the reading R = outp - outn. At the trim's own temperature the
record's two-point law decodes it:

    |I| = Is_s exp(|R| / (2 n_s VT)),    s = sign(R),

with n_s VT and Is_s of that polarity from the record. Over temperature the references read with
the reading decode it (gralp.references), with c_s, d_s and the designed numbers from the record:

    |I| = Iref_s exp(ln K (|R| / 2 - V_s - c_s) / (dV_s - d_s) + ln M_s).

A zero reading gives zero current. The referenced decode refuses what it cannot trust: a reading
that is no finite number or decodes beyond I_MAX_A; references that are no positive numbers, or
that differ from the record's (read at the trim) by more than a die's temperature range moves
them (V_s by a factor 0.5-2, dV_s 0.7-1.4), or whose ratio dV_n / dV_p has moved by more than 2 %
(it moves ~0.9 % over 0-70 C; the references of the two polarities swapped move it ~7 %).
"""
from __future__ import annotations

import math

import numpy as np

from .record import TrimRecord
from .tester import References


class ReadoutError(Exception):
    """A reading that cannot be decoded with this record or these references."""


def current(reading, record: TrimRecord):
    """The current (A, I > 0 out of pip) of a reading (V); numpy arrays element by element."""
    r = np.asarray(reading, dtype=float)
    pos, neg = record.pos, record.neg
    mag = np.where(r >= 0,
                   pos.is_a * np.exp(np.abs(r) / (2 * pos.nvt_v)),
                   neg.is_a * np.exp(np.abs(r) / (2 * neg.nvt_v)))
    i = np.sign(r) * mag
    return float(i) if i.ndim == 0 else i


I_MAX_A = 10e-6          # A, 100 times the specified range's top: a decode above it is refused
V_SPAN = (0.5, 2.0)      # V_s against the trim's, the most a die's 0-70 C moves it (~0.8-1.1)
DV_SPAN = (0.7, 1.4)     # dV_s against the trim's (~0.9-1.15 over 0-70 C)
RATIO_MOVE = 0.02        # dV_n / dV_p against the trim's


def check_references(refs: References, record: TrimRecord) -> None:
    """References read with a reading, against the trim's; ReadoutError where they cannot be."""
    got = (refs.v_p, refs.dv_p, refs.v_n, refs.dv_n)
    if not all(math.isfinite(x) and x > 0 for x in got):
        raise ReadoutError(f"the references {got!r} V are not all positive numbers")
    for name, v, dv in (("pos", refs.v_p, refs.dv_p), ("neg", refs.v_n, refs.dv_n)):
        law = record.ref[name]
        if not V_SPAN[0] <= v / law.v_v <= V_SPAN[1] or \
                not DV_SPAN[0] <= dv / law.dv_v <= DV_SPAN[1]:
            raise ReadoutError(f"the {name} references V_s {v!r} V, dV_s {dv!r} V are not the "
                               f"trim's ({law.v_v:.6g} V, {law.dv_v:.6g} V) over a die's 0-70 C")
    trim = record.ref["neg"].dv_v / record.ref["pos"].dv_v
    if abs((refs.dv_n / refs.dv_p) / trim - 1) > RATIO_MOVE:
        raise ReadoutError(f"dV_n / dV_p is {refs.dv_n / refs.dv_p:.5g}, the trim's {trim:.5g}: "
                           "the references of the two polarities swapped?")


def current_referenced(reading: float, refs: References, record: TrimRecord) -> float:
    """The current (A, I > 0 out of pip) of one reading (V), decoded with the references read
    with it and the record's referenced law."""
    if record.ref is None:
        raise ReadoutError("the trim record holds no references (trimmed on a tester that "
                           "read none)")
    if refs is None:
        raise ReadoutError("no references were read with the reading")
    if not math.isfinite(reading):
        raise ReadoutError(f"the reading {reading!r} V is not a number")
    check_references(refs, record)
    if reading == 0:
        return 0.0
    sign = 1 if reading > 0 else -1
    law = record.ref["pos" if sign > 0 else "neg"]
    v, dv = refs.of(sign)
    x = math.log(law.k) * (abs(reading) / 2 - v - law.c_v) / (dv - law.d_v) + law.ln_m
    i = law.iref_a * math.exp(min(x, 700.0))
    if i > I_MAX_A:
        raise ReadoutError(f"the reading {reading!r} V decodes to {i:.3g} A, beyond the law's "
                           f"range (at most {I_MAX_A:g} A)")
    return sign * i
