"""Offset bench: the pipette error at the corner's conditions after the trim made at 27 C.

The trim (search, fit) runs at 27 C and 3.3 V on the corner's mismatch sample (the same
header, with .temp and .param vdd overridden); then at the corner's own conditions, at DC:

    trimmed_mv    worst |e| over Vclamp -100, 0, +100 mV, trimmed code, on cell models 1 and 2
                  and at I = +-100 nA (cell 0): the specification holds the pipette error across
                  the current range (row offset, max 1.0 mV)
    cells_mv      the same on the two cell models alone (the plan's first definition)
    untrimmed_mv  (e(+100 mV) + e(-100 mV)) / 2 on cell model 1 at code 32, signed
                  (row offset_untrimmed, the sigma over the samples)
    untrimmed0_mv e(0) on cell model 1 at code 32, signed
    e100n_mv      worst |e| at I = +-100 nA (cell 0) over the three Vclamps, trimmed code

    python3 -m gralp.offset [--out DIR]
"""
from __future__ import annotations

import sys
from dataclasses import dataclass

from . import benchio
from .record import RECORD_NAME, TrimRecord
from .tester import CODE_MID, Logged, Point, Result, Tester
from .trim import trim

TRIM_TEMP_C, TRIM_VDD_V = 27.0, 3.3
CHECK_VCLAMPS = (-0.1, 0.0, 0.1)   # V
CHECK_CELLS = (1, 2)
E100N_CURRENTS = (100e-9, -100e-9)   # A
POINTS_NAME = "offset_points.csv"


@dataclass
class Offset:
    """The trim record and the figures of the offset bench (V; the worst points with them)."""

    record: TrimRecord
    trimmed_v: float
    trimmed_at: Point
    cells_v: float
    untrimmed_v: float
    untrimmed0_v: float
    e100n_v: float
    e100n_at: Point


def trimmed_points(code: int) -> list[Point]:
    return [Point(v, code, cell) for cell in CHECK_CELLS for v in CHECK_VCLAMPS]


def untrimmed_points() -> list[Point]:
    """e(+100 mV), e(-100 mV), e(0) on cell model 1 at code 32."""
    return [Point(v, CODE_MID, 1) for v in (0.1, -0.1, 0.0)]


def e100n_points(code: int) -> list[Point]:
    return [Point(v, code, 0, i) for i in E100N_CURRENTS for v in CHECK_VCLAMPS]


def worst_e(points: list[Point], results: list[Result]) -> tuple[float, Point]:
    """The largest |e| of the results (signed) and its point."""
    k = benchio.worst([r.e for r in results])
    return results[k].e, points[k]


def offset(trim_tester: Tester, corner_tester: Tester,
           conditions: dict | None = None) -> Offset:
    """Trim at 27 C and 3.3 V with trim_tester, then the figures with corner_tester."""
    record = trim(trim_tester, TRIM_TEMP_C, TRIM_VDD_V, conditions)
    tp, up, ep = trimmed_points(record.code), untrimmed_points(), e100n_points(record.code)
    results = corner_tester.measure(tp + up + ep)
    tr, ur, er = results[:len(tp)], results[len(tp):len(tp) + len(up)], results[len(tp) + len(up):]
    cells_v, _ = worst_e(tp, tr)
    e100n_v, e100n_at = worst_e(ep, er)
    trimmed_v, trimmed_at = worst_e(tp + ep, tr + er)
    return Offset(record=record, trimmed_v=abs(trimmed_v), trimmed_at=trimmed_at,
                  cells_v=abs(cells_v),
                  untrimmed_v=(ur[0].e + ur[1].e) / 2, untrimmed0_v=ur[2].e,
                  e100n_v=abs(e100n_v), e100n_at=e100n_at)


def main(argv=None) -> int:
    args = benchio.bench_arguments("gralp.offset", __doc__, argv)

    def run():
        out = benchio.work_dir(args.out)
        benchio.clear(out, RECORD_NAME, POINTS_NAME)
        temp, vdd = benchio.corner_conditions()
        trim_tester = Logged(benchio.ngspice_tester(out, args, temp=TRIM_TEMP_C,
                                                    vdd=TRIM_VDD_V, override=True))
        corner_tester = Logged(benchio.ngspice_tester(out, args, temp=temp, vdd=vdd,
                                                      override=False))
        o = offset(trim_tester, corner_tester, benchio.sample(override=True))
        rows = (benchio.point_rows(trim_tester.rows, stage="trim", temp=TRIM_TEMP_C,
                                   vdd=TRIM_VDD_V)
                + benchio.point_rows(corner_tester.rows, stage="check", temp=temp, vdd=vdd))
        benchio.write_outputs(out, o.record, POINTS_NAME, rows)
        benchio.figure("code", o.record.code)
        benchio.figure("trim_m_mv", o.record.m_v * 1e3)
        benchio.figure("trimmed_mv", o.trimmed_v * 1e3)
        print(f"trimmed worst at {o.trimmed_at.describe()}")
        benchio.figure("cells_mv", o.cells_v * 1e3)
        benchio.figure("untrimmed_mv", o.untrimmed_v * 1e3)
        benchio.figure("untrimmed0_mv", o.untrimmed0_v * 1e3)
        benchio.figure("e100n_mv", o.e100n_v * 1e3)
        print(f"e100n worst at {o.e100n_at.describe()}")

    return benchio.run_cli("gralp.offset", run)


if __name__ == "__main__":
    sys.exit(main())
