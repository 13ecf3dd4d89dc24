"""Readout: the whole-cell current from a reading and the trim record.

The polarity is the sign of the reading R = outp - outn. At the trim's own temperature the
record's two-point law decodes it:

    |I| = Is_s exp(|R| / (2 n_s VT)),    s = sign(R),

with n_s VT and Is_s of that polarity from the record. Over temperature the references read with
the reading decode it (gralp.references), with c_s and the designed numbers from the record:

    |I| = Iref_s exp(ln K (|R| / 2 - V_s - c_s) / dV_s + ln M_s).

A zero reading gives zero current.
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


def current_referenced(reading: float, refs: References, record: TrimRecord) -> float:
    """The current (A, I > 0 out of pip) of one reading (V), decoded with the references read
    with it and the record's referenced law."""
    if record.ref is None:
        raise ReadoutError("the trim record holds no references (trimmed on a tester that "
                           "read none)")
    if refs is None:
        raise ReadoutError("no references were read with the reading")
    if reading == 0:
        return 0.0
    sign = 1 if reading > 0 else -1
    law = record.ref["pos" if sign > 0 else "neg"]
    v, dv = refs.of(sign)
    if not (math.isfinite(v) and math.isfinite(dv) and v > 0 and dv > 0):
        raise ReadoutError(f"the references V_s {v!r} V, dV_s {dv!r} V are not both positive")
    x = math.log(law.k) * (abs(reading) / 2 - v - law.c_v) / dv + law.ln_m
    return sign * law.iref_a * math.exp(x)
