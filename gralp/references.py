"""logref's designed numbers, as the readout and the trim use them (netlist/logref.sp).

Per polarity s (pos: MP's kind, the P copies; neg: MN's kind, the N copies):

    V_s  = n_s VT ln(Iref_s M_s / Is_s)     a copy of 1/M_s of the element's width at Iref_s
    dV_s = n_s VT ln K                       the second copy at K Iref_s

so that a reading R of the element decodes as

    ln(|I| / Iref_s) = ln K (|R| / 2 - V_s - c_s) / dV_s + ln M_s,

with c_s fitted at the trim. The ratios are designed as counts of devices, so they are numbers
here, not volts: K = 30 (both polarities), M_p = 1/2 (each P copy is twice MP), M_n = 1/20 (each
N copy is twenty MNs), Iref_s = ibias / 100.
"""
from __future__ import annotations

import math

K = 30.0
M = {"pos": 1 / 2, "neg": 1 / 20}
IREF_PER_IBIAS = 1 / 100
IBIAS_A = 2e-6            # the reference current into ibias, A (the pin table's)


def iref(ibias_a: float = IBIAS_A) -> float:
    """Iref_s of both polarities at this ibias, A."""
    return ibias_a * IREF_PER_IBIAS


def ln_m(polarity: str) -> float:
    """ln M_s of the polarity ('pos' or 'neg')."""
    return math.log(M[polarity])
