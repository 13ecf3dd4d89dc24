"""Reading over temperature: the 27 C trim, then readings at the corner's conditions decoded with
the references read there.

The production trim (search, fit with the references) runs at 27 C and 3.3 V on the corner's
process and mismatch sample; then, at the corner's own temperature and supply, readings at
+-10 pA .. +-100 nA (4 points a decade) at Vclamp -100, 0, +100 mV on cell 0, each decoded by
the referenced readout with the references read with it:

    reading_err_pct   worst |I_read - i_true| / |i_true| x 100     (row reading_temp, max 5 %)
    law_err_pct       the same readings decoded with the trim's two-point law alone (printed:
                      what the references bring)

With --ibias-scale X, the readings are made with ibias X times the trim's 2 uA (the pin's
tolerance, 0.3 %, is X = 1.003 or 0.997): the reading scales with ibias one for one.

    python3 -m gralp.reading_temp [--out DIR] [--ibias-scale X]
"""
from __future__ import annotations

import argparse
import math
import sys

import numpy as np

from . import benchio
from .function import reading_points
from .readout import current, current_referenced
from .record import RECORD_NAME
from .tester import IBIAS_A, Logged
from .trim import trim

TRIM_TEMP_C, TRIM_VDD_V = 27.0, 3.3
POINTS_NAME = "reading_temp_points.csv"


def errors(record, results) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Decoded currents (A) with the references, their errors (%), and the errors (%) of the
    same readings decoded with the two-point law, against i_true."""
    i_true = np.array([r.i_true for r in results])
    i_read = np.array([current_referenced(r.reading, r.refs, record) for r in results])
    i_law = current(np.array([r.reading for r in results]), record)
    return (i_read, (i_read - i_true) / np.abs(i_true) * 100,
            (i_law - i_true) / np.abs(i_true) * 100)


def _ratio(text: str) -> float:
    x = float(text)
    if not (math.isfinite(x) and x > 0):
        raise argparse.ArgumentTypeError(f"a ratio above 0, not {text!r}")
    return x


def _ibias_argument(ap) -> None:
    ap.add_argument("--ibias-scale", type=_ratio, default=1.0,
                    help="ibias at the readings over ibias at the trim (default 1)")


def main(argv=None) -> int:
    args = benchio.bench_arguments("gralp.reading_temp", __doc__, argv, extra=_ibias_argument)

    def run():
        out = benchio.work_dir(args.out)
        benchio.clear(out, RECORD_NAME, POINTS_NAME)
        temp, vdd = benchio.corner_conditions()
        trim_tester = Logged(benchio.ngspice_tester(out, args, temp=TRIM_TEMP_C,
                                                    vdd=TRIM_VDD_V, override=True, refs=True))
        corner_tester = Logged(benchio.ngspice_tester(out, args, temp=temp, vdd=vdd,
                                                      override=False, refs=True,
                                                      ibias=IBIAS_A * args.ibias_scale))
        record = trim(trim_tester, TRIM_TEMP_C, TRIM_VDD_V, benchio.sample(override=True))
        points = reading_points(record.code)
        results = corner_tester.measure(points)
        i_read, err, law = errors(record, results)
        rows = (benchio.point_rows(trim_tester.rows, stage="trim", temp=TRIM_TEMP_C,
                                   vdd=TRIM_VDD_V)
                + [dict(row, i_read=float(i), err_pct=float(e), law_err_pct=float(x))
                   for row, i, e, x in zip(benchio.point_rows(corner_tester.rows, stage="read",
                                                              temp=temp, vdd=vdd),
                                           i_read, err, law)])
        benchio.write_outputs(out, record, POINTS_NAME, rows)
        k = benchio.worst(err)
        w = points[k]
        benchio.figure("code", record.code)
        benchio.figure("ibias_scale", args.ibias_scale)
        benchio.figure("reading_err_pct", abs(err[k]))
        print(f"reading_temp worst at {w.describe()}")
        benchio.figure("worst_current_a", abs(w.iin))
        benchio.figure("worst_sign", int(np.sign(w.iin)))
        benchio.figure("worst_vclamp_mv", w.vclamp * 1e3)
        benchio.figure("law_err_pct", abs(law[benchio.worst(law)]))
        for name in ("pos", "neg"):
            r = record.ref[name]
            benchio.figure(f"c_{name}_mv", r.c_v * 1e3)

    return benchio.run_cli("gralp.reading_temp", run)


if __name__ == "__main__":
    sys.exit(main())
