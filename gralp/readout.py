"""Readout: the whole-cell current from a reading and the trim record.

The polarity is the sign of the reading R = outp - outn, and

    |I| = Is_s exp(|R| / (2 n_s VT)),    s = sign(R),

with n_s VT and Is_s of that polarity from the record. A zero reading gives zero current.
"""
from __future__ import annotations

import numpy as np

from .record import TrimRecord


def current(reading, record: TrimRecord):
    """The current (A, I > 0 out of pip) of a reading (V); numpy arrays element by element."""
    r = np.asarray(reading, dtype=float)
    pos, neg = record.pos, record.neg
    mag = np.where(r >= 0,
                   pos.is_a * np.exp(np.abs(r) / (2 * pos.nvt_v)),
                   neg.is_a * np.exp(np.abs(r) / (2 * neg.nvt_v)))
    i = np.sign(r) * mag
    return float(i) if i.ndim == 0 else i

