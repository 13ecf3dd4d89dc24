"""Log conformity from a table of DC points (the conformity bench's points.txt).

Each line holds Vclamp (V), the target current, the true current (A, I > 0 out of pip), the
reading R = outp - outn (V) and e = pip - vcmd (V). Per polarity the law is fitted at Vclamp 0
from the points whose targets are 100 pA and 10 nA (gralp.fit), and every point from 10 pA to
100 nA is decoded with it; the residual is

    err = I_decoded / I_true - 1,

and the figure is the worst |err| in percent over both signs and all Vclamp. The +-1 pA points
give the stretch figure alone. A point whose true current misses its target by more than 1%
voids the figures: they print as 1000 % (a failing figure), with the point named.

Run as the bench's post step: python3 -m gralp.conformity [FILE] (default
$SIGNOFF_DIR/points.txt). Prints "name = value" lines.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import benchio
from .fit import FitError, fit_polarity, FIT_CURRENTS
from .record import Polarity

FIT_VCLAMP = 0.0
TARGET_TOL = 0.01        # each achieved current within 1% of its target
RANGE = (10e-12, 100e-9)  # the row's current range, A
STRETCH = 1e-12           # the stretch row's current, A
FAILING = 1000.0          # printed in place of a figure that can't be trusted, %


class PointsError(Exception):
    """A points table that is missing or can't be read."""


@dataclass(frozen=True)
class Point:
    vclamp: float
    target: float
    i_true: float
    reading: float
    e: float


def read_points(path) -> list[Point]:
    """The points of the table; a missing file, a short line or a non-number is an error."""
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"{path}: no such points table")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split() != ["vclamp", "target", "i_true", "reading", "e"]:
        raise PointsError(f"{path}: the first line is not the header 'vclamp target i_true reading e'")
    points = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 5:
            raise PointsError(f"{path}:{number}: {len(words)} fields, not 5: {line!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PointsError(f"{path}:{number}: not a number: {line!r}") from None
        if not all(map(math.isfinite, values)):
            raise PointsError(f"{path}:{number}: not a finite number: {line!r}")
        points.append(Point(*values))
    if not points:
        raise PointsError(f"{path}: no points")
    return points


def _near(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-6 * abs(b))


def fit_laws(points: list[Point], vt: float = 1.0) -> dict[int, Polarity]:
    """The law per sign (+1, -1) from the points at Vclamp 0 with targets 100 pA and 10 nA."""
    laws = {}
    for sign in (+1, -1):
        found = []
        for current in FIT_CURRENTS:
            match = [p for p in points if _near(p.vclamp, FIT_VCLAMP) and _near(p.target, sign * current)]
            if len(match) != 1:
                raise PointsError(f"{len(match)} points at Vclamp 0 with target {sign * current:.4g} A, not 1")
            found.append(match[0])
        a, b = found
        laws[sign] = fit_polarity(sign, a.i_true, a.reading, b.i_true, b.reading, vt)
    return laws


def decoded(point: Point, laws: dict[int, Polarity]) -> float:
    """The current that the law of the reading's sign gives for the reading."""
    sign = 1 if point.reading >= 0 else -1
    law = laws[sign]
    return sign * law.is_a * math.exp(abs(point.reading) / (2 * law.nvt_v))


def residual(point: Point, laws: dict[int, Polarity]) -> float:
    """I_decoded / I_true - 1 (a reading of the wrong sign gives -1 - |I_dec / I_true|)."""
    return decoded(point, laws) / point.i_true - 1


def off_target(points: list[Point]) -> list[Point]:
    """The points whose true current misses the target by more than 1%."""
    return [p for p in points if abs(p.i_true / p.target - 1) > TARGET_TOL]


def worst(points: list[Point], laws) -> tuple[float, Point | None]:
    """The largest |residual| in percent and its point."""
    best, where = 0.0, None
    for p in points:
        err = abs(residual(p, laws)) * 100
        if err > best or where is None:
            best, where = err, p
    return best, where


def figures(points: list[Point]) -> dict[str, float | str]:
    """The bench's figures: err_pct, err_1p_pct, the worst per Vclamp, and the target check."""
    laws = fit_laws(points)
    in_range = [p for p in points if RANGE[0] * (1 - 1e-6) <= abs(p.target) <= RANGE[1] * (1 + 1e-6)]
    stretch = [p for p in points if _near(abs(p.target), STRETCH)]
    out = {}
    missed = off_target(in_range)
    if missed:
        p = max(missed, key=lambda q: abs(q.i_true / q.target - 1))
        out["err_pct"] = FAILING
        out["note"] = (f"the current missed its target by {100 * (p.i_true / p.target - 1):.3g}% "
                       f"at {p.target:.4g} A, Vclamp {p.vclamp * 1e3:.0f} mV")
    else:
        out["err_pct"], p = worst(in_range, laws)
        out["worst_at_a"] = p.target
        out["worst_vclamp_mv"] = p.vclamp * 1e3
    for vclamp in sorted({p.vclamp for p in in_range}):
        tag = {-1: "m100", 0: "0", 1: "p100"}.get(round(vclamp * 10), f"{vclamp * 1e3:.0f}")
        out[f"err_vclamp_{tag}_pct"] = worst([p for p in in_range if _near(p.vclamp, vclamp)], laws)[0]
    if stretch:
        out["err_1p_pct"] = FAILING if off_target(stretch) else worst(stretch, laws)[0]
    out["target_dev_pct"] = max(abs(p.i_true / p.target - 1) for p in in_range + stretch) * 100
    for sign, name in ((1, "pos"), (-1, "neg")):
        out[f"nvt_{name}_mv"] = laws[sign].nvt_v * 1e3
        out[f"is_{name}_a"] = laws[sign].is_a
    return out


def main(argv=None) -> int:
    return benchio.post_main("gralp.conformity", argv, "points.txt",
                             lambda path: figures(read_points(path)), (PointsError, FitError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
