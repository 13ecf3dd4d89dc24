"""A synthetic macro with known answers: the equations of the clamp and the log reading.

    e       = e(c) + slope Vclamp,        e(c) = e0 + dac (c - 32), or a table of 64 values
    reading = 2 (s nVT_s ln(|I| / Is_s) + e - dcm),  s = sign(I)
    I       = (Vclamp + e) / 1 GOhm (cell 1),  gain iin + e / 1 GOhm (cell 0),
              (Vclamp + e) / 125 MOhm (cell 2)

gain stands for a tester whose applied current differs from the nominal one. With refs, the
tester also reads logref's references, from copies that follow the element's law exactly at the
designed numbers (gralp.references) but for a ratio error delta_s of each copy's current:

    V_s = nVT_s ln(Iref (1 + delta_s) M_s / Is_s),   dV_s = nVT_s ln K
"""
from __future__ import annotations

import math

import numpy as np

from gralp import references
from gralp.tester import Point, References, Result, Tester

NVT = {+1: 0.038, -1: 0.034}      # V
IS = {+1: 1e-16, -1: 3e-16}       # A


class ModelTester(Tester):
    def __init__(self, e0=1.3e-3, dac=-0.18e-3, table=None, slope=0.0, dcm=0.0, gain=1.0,
                 nvt=NVT, is_a=IS, refs=False, delta=None):
        self.e0, self.dac, self.table, self.slope = e0, dac, table, slope
        self.dcm, self.gain, self.nvt, self.is_a = dcm, gain, dict(nvt), dict(is_a)
        self.refs, self.delta = refs, dict(delta or {+1: 0.0, -1: 0.0})
        self.batches: list[list[Point]] = []

    def references(self) -> References:
        v = {}
        for s, name in ((+1, "pos"), (-1, "neg")):
            iref = references.iref() * (1 + self.delta[s])
            v[s] = (self.nvt[s] * math.log(iref * references.M[name] / self.is_a[s]),
                    self.nvt[s] * math.log(references.K))
        return References(v[+1][0], v[+1][1], v[-1][0], v[-1][1])

    def e_code(self, c: int) -> float:
        return self.table[c] if self.table is not None else self.e0 + self.dac * (c - 32)

    def m(self, c: int) -> float:
        """The search figure of the model: slope cancels in the mean of +-100 mV."""
        return self.e_code(c)

    def best_code(self) -> int:
        return int(np.argmin([abs(self.m(c)) for c in range(64)]))

    def result(self, p: Point) -> Result:
        e = self.e_code(p.code) + self.slope * p.vclamp
        i = {0: self.gain * p.iin + e / 1e9, 1: (p.vclamp + e) / 1e9,
             2: (p.vclamp + e) / 125e6}[p.cell]
        s = 1 if i > 0 else -1
        vlog = s * self.nvt[s] * math.log(abs(i) / self.is_a[s]) if i != 0 else 0.0
        return Result(e=e, reading=2 * (vlog + e - self.dcm), i_true=i,
                      refs=self.references() if self.refs else None)

    def measure(self, points):
        points = list(points)
        self.batches.append(points)
        return [self.result(p) for p in points]


class Scripted(Tester):
    """A tester that returns given results for chosen points and the model's elsewhere."""

    def __init__(self, model: Tester, change):
        self.model, self.change = model, change

    def measure(self, points):
        return [self.change(p, r) for p, r in zip(points, self.model.measure(points))]
