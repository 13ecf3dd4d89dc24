"""Function bench: the trimmed reading against the true current, 10 pA to 100 nA, both signs.

The production trim (search, fit) at the corner's conditions, then readings at +-10 pA .. +-100 nA,
4 points a decade (17 magnitudes a sign), at Vclamp -100, 0, +100 mV on cell 0 (current source
with 1 GOhm returned to vcmd, 5 pF). Each reading is decoded by the readout, and

    reading_err_pct = worst |I_read - i_true| / |i_true| x 100    (row function, max 5 %)

    python3 -m gralp.function [--out DIR]
"""
from __future__ import annotations

import sys
from dataclasses import dataclass

import numpy as np

from . import benchio
from .readout import current
from .record import RECORD_NAME, TrimRecord
from .tester import Logged, Point, Result, Tester
from .trim import trim

MAGNITUDES = 10.0 ** (-11 + np.arange(17) / 4)   # 10 pA .. 100 nA, A
SIGNS = (+1, -1)
VCLAMPS = (-0.1, 0.0, 0.1)   # V
CELL = 0
POINTS_NAME = "function_points.csv"


@dataclass
class Function:
    """The trim record, the reading points with their results, decoded currents and errors."""

    record: TrimRecord
    points: list
    results: list
    i_read: np.ndarray
    err_pct: np.ndarray
    worst: int

    @property
    def worst_point(self) -> Point:
        return self.points[self.worst]


def reading_points(code: int) -> list[Point]:
    return [Point(v, code, CELL, s * i) for v in VCLAMPS for s in SIGNS for i in MAGNITUDES]


def reading_errors(record: TrimRecord, results: list[Result]) -> tuple[np.ndarray, np.ndarray]:
    """Decoded currents (A) and their errors against i_true (%)."""
    i_true = np.array([r.i_true for r in results])
    i_read = current(np.array([r.reading for r in results]), record)
    return i_read, (i_read - i_true) / np.abs(i_true) * 100


def function(tester: Tester, temp_c: float, vdd_v: float,
             conditions: dict | None = None) -> Function:
    """The trim at temp_c and vdd_v, then the readings decoded with its record."""
    record = trim(tester, temp_c, vdd_v, conditions)
    points = reading_points(record.code)
    results = tester.measure(points)
    i_read, err = reading_errors(record, results)
    return Function(record, points, results, i_read, err, benchio.worst(err))


def main(argv=None) -> int:
    args = benchio.bench_arguments("gralp.function", __doc__, argv)

    def run():
        out = benchio.work_dir(args.out)
        benchio.clear(out, RECORD_NAME, POINTS_NAME)
        temp, vdd = benchio.corner_conditions()
        tester = Logged(benchio.ngspice_tester(out, args, temp=temp, vdd=vdd, override=False))
        f = function(tester, temp, vdd, benchio.sample(override=False))
        n_trim = len(tester.rows) - len(f.points)
        rows = (benchio.point_rows(tester.rows[:n_trim], stage="trim", temp=temp, vdd=vdd)
                + [dict(row, i_read=float(i), err_pct=float(e)) for row, i, e in
                   zip(benchio.point_rows(tester.rows[n_trim:], stage="read", temp=temp,
                                          vdd=vdd), f.i_read, f.err_pct)])
        benchio.write_outputs(out, f.record, POINTS_NAME, rows)
        w = f.worst_point
        benchio.figure("code", f.record.code)
        benchio.figure("reading_err_pct", abs(f.err_pct[f.worst]))
        benchio.figure("worst_current_a", abs(w.iin))
        benchio.figure("worst_sign", int(np.sign(w.iin)))
        benchio.figure("worst_vclamp_mv", w.vclamp * 1e3)

    return benchio.run_cli("gralp.function", run)


if __name__ == "__main__":
    sys.exit(main())
