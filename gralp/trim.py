"""The production trim: search of the offset code, fit of the log law, trim record.

The search works on the figure

    m(c) = (e(+100 mV) + e(-100 mV)) / 2    on cell model 1 (1 GOhm from pip to the bath),

where 100 pA flows; at Vclamp 0 the dead zone of the feedback pair compresses e. The trim DAC
moves the offset monotonically by about 0.18 mV a code; its direction is taken from m at the
two range ends, then the code is bisected on the sign of m, and of the bracket's best code and
its neighbours (c-1, c, c+1 within 0..63) the one with the smallest |m| is kept.

    python3 -m gralp.trim --out DIR [--temp 27 --vdd 3.3] [--record FILE]
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

from . import benchio
from .fit import FIT_CELL, FIT_CURRENTS, FIT_VCLAMP, fit, thermal_voltage
from .record import RECORD_NAME, TrimRecord, write_record
from .tester import CODE_MAX, CODE_MIN, FileTester, Logged, Point, Tester

SEARCH_VCLAMPS = (0.1, -0.1)   # V
SEARCH_CELL = 1                # 1 GOhm from pip to the bath


@dataclass
class Search:
    """The searched codes: m and e(+100 mV), e(-100 mV) of each, in the order measured."""

    code: int = -1
    figures: dict = field(default_factory=dict)   # code -> (m, e(+100 mV), e(-100 mV)), V

    def m(self, code: int) -> float:
        return self.figures[code][0]

    def measure(self, tester: Tester, codes: Iterable[int]) -> None:
        """m of the codes not yet measured, in one batch."""
        codes = [c for c in dict.fromkeys(codes) if c not in self.figures]
        if not codes:
            return
        points = [Point(v, c, SEARCH_CELL) for c in codes for v in SEARCH_VCLAMPS]
        results = tester.measure(points)
        n = len(SEARCH_VCLAMPS)
        for k, c in enumerate(codes):
            e_pos, e_neg = (r.e for r in results[n * k:n * k + n])
            self.figures[c] = ((e_pos + e_neg) / 2, e_pos, e_neg)

    def best(self, codes: Iterable[int]) -> int:
        """Of the codes, the one with the smallest |m| (the first of equals)."""
        return min(codes, key=lambda c: abs(self.m(c)))


def search(tester: Tester) -> Search:
    """Binary search of the trim code on the sign of m, then the best of c-1, c, c+1."""
    s = Search()
    lo, hi = CODE_MIN, CODE_MAX
    s.measure(tester, (lo, hi))
    if s.m(lo) * s.m(hi) > 0:
        # m keeps its sign over the range: the offset is beyond the trim range
        c = s.best((lo, hi))
    else:
        # invariant: m(lo) and m(hi) of opposite signs (or one of them zero)
        while hi - lo > 1:
            mid = (lo + hi) // 2
            s.measure(tester, (mid,))
            if s.m(mid) * s.m(lo) > 0:
                lo = mid
            else:
                hi = mid
        c = s.best((lo, hi))
    near = [k for k in (c, c - 1, c + 1) if CODE_MIN <= k <= CODE_MAX]
    s.measure(tester, near)
    s.code = s.best(near)
    return s


def trim(tester: Tester, temp_c: float, vdd_v: float, conditions: dict | None = None
         ) -> TrimRecord:
    """The production trim at temp_c and vdd_v: search, then fit with the chosen code.

    conditions: further entries for the record (corner, seed, whether overridden).
    """
    s = search(tester)
    fits = fit(tester, s.code, temp_c)
    cond = {"temp_c": float(temp_c), "vdd_v": float(vdd_v),
            "vt_v": thermal_voltage(temp_c),
            "search": {"cell": SEARCH_CELL, "vclamp_v": list(SEARCH_VCLAMPS)},
            "fit": {"cell": FIT_CELL, "vclamp_v": FIT_VCLAMP,
                    "nominal_currents_a": list(FIT_CURRENTS),
                    "currents_a": {k: [f.i1, f.i2] for k, f in fits.items()},
                    "readings_v": {k: [f.r1, f.r2] for k, f in fits.items()}}}
    cond.update(conditions or {})
    ref = None
    if all(f.ref is not None for f in fits.values()):
        ref = {k: f.ref for k, f in fits.items()}
    return TrimRecord(code=s.code, m_v=s.m(s.code), pos=fits["pos"].law, neg=fits["neg"].law,
                      conditions=cond,
                      search=[{"code": c, "m_v": m, "e_v": [ep, en]}
                              for c, (m, ep, en) in s.figures.items()],
                      ref=ref)


def produce(tester: Tester, temp_c: float, vdd_v: float, out_dir,
            conditions: dict | None = None) -> TrimRecord:
    """trim(), then the record written to out_dir/trim.json; a failure writes no record."""
    record = trim(tester, temp_c, vdd_v, conditions)
    write_record(record, Path(out_dir) / RECORD_NAME)
    return record


def print_record(record: TrimRecord) -> None:
    """The trim figures as lines "name = value"."""
    benchio.figure("code", record.code)
    for name, law in (("pos", record.pos), ("neg", record.neg)):
        benchio.figure(f"n_{name}", law.n)
        benchio.figure(f"nvt_{name}_v", law.nvt_v)
        benchio.figure(f"is_{name}_a", law.is_a)
    benchio.figure("m_mv", record.m_v * 1e3)
    if record.ref is not None:
        for name in ("pos", "neg"):
            r = record.ref[name]
            benchio.figure(f"c_{name}_mv", r.c_v * 1e3)
            benchio.figure(f"v_{name}_mv", r.v_v * 1e3)
            benchio.figure(f"dv_{name}_mv", r.dv_v * 1e3)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m gralp.trim", description=__doc__.split("\n")[0])
    ap.add_argument("--out", help="folder of the trim record (default $SIGNOFF_DIR)")
    ap.add_argument("--temp", type=float, help="trim temperature, C (an override of the corner)")
    ap.add_argument("--vdd", type=float, help="trim supply, V (an override of the corner)")
    ap.add_argument("--record", help="replay this tester record (CSV or JSON) instead of "
                                     "simulating")
    benchio.add_tester_arguments(ap)
    args = ap.parse_args(argv)
    if (args.temp is None) != (args.vdd is None):
        ap.error("--temp and --vdd go together")

    def run():
        out = benchio.work_dir(args.out)
        benchio.clear(out, RECORD_NAME, "trim_points.csv")
        override = args.temp is not None
        temp = args.temp if override else benchio.env_float("SIGNOFF_TEMP")
        vdd = args.vdd if override else benchio.env_float("SIGNOFF_VDD")
        if args.record:
            tester = Logged(FileTester(args.record))
            cond = {"tester": str(Path(args.record).resolve())}
        else:
            tester = Logged(benchio.ngspice_tester(out, args, temp=temp, vdd=vdd,
                                                   override=override))
            cond = benchio.sample(override)
        record = trim(tester, temp, vdd, cond)
        benchio.write_outputs(out, record, "trim_points.csv",
                              benchio.point_rows(tester.rows, stage="trim", temp=temp, vdd=vdd))
        print_record(record)

    return benchio.run_cli("gralp.trim", run)


if __name__ == "__main__":
    sys.exit(main())
