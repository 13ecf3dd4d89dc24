"""Figures of the voltage-clamp protocol bench from its table (protocol.txt).

Lines are "kind t target i_true reading": kind "fit" for the four DC points at Vclamp 0
(targets +-100 pA, +-10 nA), "sample" for the samples at 1, 2, 4 tau after each step and
"end" for the end of each hold, in time order (three holds of 12 ms). Per polarity the law is
fitted from the fit points (gralp.fit), each sample's reading is decoded and

    err = I_decoded / I_true - 1;

reading_err_pct is the worst |err| in percent. It is a failing figure (1000 %) when a sample
lies outside its hold, when the current at the end of hold 1 misses -0.56 nA by more than 5%,
or when the current 1 tau after the first step has not reversed to positive.

Run as the bench's post step: python3 -m gralp.protocol [FILE] (default
$SIGNOFF_DIR/protocol.txt).
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from . import benchio
from .fit import FitError, fit_polarity

HOLD_S = 12e-3                 # each hold, s
HOLDS = 3
HOLD1_A = -0.07 / 125e6        # -70 mV across 5 MOhm + 120 MOhm: -0.56 nA
HOLD1_TOL = 0.05
FAILING = 1000.0
HEADER = ["kind", "t", "target", "i_true", "reading"]


class ProtocolError(Exception):
    """A protocol table that is missing or can't be read."""


def read_table(path):
    """The rows of the table as (kind, t, target, i_true, reading)."""
    path = Path(path)
    if not path.is_file():
        raise ProtocolError(f"{path}: no such protocol table")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise ProtocolError(f"{path}: the first line is not the header '{' '.join(HEADER)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 5 or words[0] not in ("fit", "sample", "end"):
            raise ProtocolError(f"{path}:{number}: not a fit, sample or end line: {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ProtocolError(f"{path}:{number}: not a number: {line!r}") from None
        if not all(map(math.isfinite, values)):
            raise ProtocolError(f"{path}:{number}: not a finite number: {line!r}")
        rows.append((words[0], *values))
    return rows


def laws(rows):
    """The law per sign from the fit rows (100 pA and 10 nA of each sign)."""
    fits = {}
    for sign in (+1, -1):
        points = sorted((r for r in rows if r[0] == "fit" and r[2] * sign > 0), key=lambda r: abs(r[2]))
        if len(points) != 2:
            raise ProtocolError(f"{len(points)} fit points of sign {sign:+d}, not 2")
        (_, _, _, i1, r1), (_, _, _, i2, r2) = points
        fits[sign] = fit_polarity(sign, i1, r1, i2, r2, 1.0)
    return fits


def decoded(reading: float, fits) -> float:
    sign = 1 if reading >= 0 else -1
    law = fits[sign]
    return sign * law.is_a * math.exp(abs(reading) / (2 * law.nvt_v))


def figures(rows) -> dict[str, float | str]:
    fits = laws(rows)
    samples = [r for r in rows if r[0] in ("sample", "end")]
    if len(samples) != 4 * HOLDS:
        raise ProtocolError(f"{len(samples)} samples, not {4 * HOLDS}")
    out, faults = {}, []
    worst, where = -1.0, None
    for k, (kind, t, _, i_true, reading) in enumerate(samples):
        hold = k // 4
        if not hold * HOLD_S < t < (hold + 1) * HOLD_S:
            faults.append(f"sample at {t * 1e3:.3f} ms lies outside hold {hold + 1}")
        if i_true == 0:
            faults.append(f"sample at {t * 1e3:.3f} ms has zero current")
            continue
        err = abs(decoded(reading, fits) / i_true - 1) * 100
        if err > worst:
            worst, where = err, (t, i_true)
    hold1 = samples[3][3]
    out["hold1_na"] = hold1 * 1e9
    if abs(hold1 / HOLD1_A - 1) > HOLD1_TOL:
        faults.append(f"the current at the end of hold 1 is {hold1 * 1e9:.4g} nA, not -0.56 nA within 5%")
    first = samples[4][3]
    out["step1_na"] = first * 1e9
    if not first > 0:
        faults.append(f"the current 1 tau after the first step is {first * 1e9:.4g} nA: it has not reversed")
    out["reading_err_pct"] = FAILING if faults else worst
    if where:
        out["worst_t_ms"] = where[0] * 1e3
        out["worst_i_na"] = where[1] * 1e9
    if faults:
        out["note"] = "; ".join(faults)
    return out


def main(argv=None) -> int:
    return benchio.post_main("gralp.protocol", argv, "protocol.txt",
                             lambda path: figures(read_table(path)), (ProtocolError, FitError))


if __name__ == "__main__":
    sys.exit(main())
