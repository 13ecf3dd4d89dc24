"""Temperature record: the model over 0-70 C per process corner, and the reading after the 27 C trim.

The model bench runs at 0, 27, 35 and 70 C at each process corner (review/temperature.toml).
The model's parameters at T are interpolated between its runs at the nodes 0, 27 and 70 C:

    n(T), e(T)      linear in T
    Is(T)           ln Is linear in 1/T (an activation law, Is ~ exp(-E / k T): Is grows about
                    tenfold per 25 K)
    I_leak(T)       linear in T: the net of junctions that cancel one another, which follows
                    no single law (its runs' values are printed beside the interpolated ones)

and checked against the transistors: at each node the model's outp with that run's parameters,
and at 35 C (no node) with the interpolated ones, each against the macro's outp from that run
(10 pA - 100 nA, both signs). The reading R = outp - outn = 2 (outp - vcmd) at Vclamp 0 is
decoded as the trim's readout does (gralp/readout.py), with

    trim 27 C    the two-point fit (100 pA, 10 nA) made on the model at 27 C: the chip as trimmed
    corrected    that fit carried to T by a law a readout could apply with a die temperature:
                 n VT scaled as T, Is by tt's activation (from its runs at 0 and 70 C), for
                 every process corner (a chip does not know its corner)
    fit at T     a fit made at T: what a readout that knew n(T) and Is(T) could reach

and the worst |decoded / true - 1| over +-10 pA .. +-100 nA (quarter decades) is printed.

    python3 -m gralp.temperature RUN_SPEC [--out doc/temperature.md]

RUN_SPEC is a signoff run's spec folder holding model/<process>_<T>c/ for every process and node.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import readout, records
from .fit import FitError
from .model import ModelError, Params, outp, thermal_voltage
from .modelbench import read_columns, worst_error
from .record import Polarity, write_atomic
from .tester import TesterError

PROCESSES = ("tt", "ss", "ff")
NODES = (0.0, 27.0, 70.0)      # C, where the model bench ran and the model takes its parameters
MIDDLE = 35.0                  # C, where it ran to check the interpolation
TRIM_C = 27.0
SWEEP = tuple(float(t) for t in range(0, 71, 5))
CURRENTS = tuple(s * 10 ** x for s in (1, -1) for x in np.arange(-11.0, -6.99, 0.25))


class TemperatureError(ValueError):
    """A run of the model bench is missing or garbled, or the model cannot be fitted."""


@dataclass(frozen=True)
class Laws:
    """The two polarities' laws, as the readout takes them from a trim record."""

    pos: object
    neg: object


def folder(run: Path, process: str, temp_c: float) -> Path:
    return Path(run) / "model" / f"{process}_{temp_c:.0f}c"


def load(run: Path, process: str, temp_c: float) -> Params:
    """The model's parameters that the model bench fitted at that corner."""
    path = folder(run, process, temp_c) / "model_params.json"
    try:
        p, _ = records.load(path)
    except records.RecordsError as e:
        raise TemperatureError(str(e)) from None
    if abs(p.temp_c - temp_c) > 1e-6:
        raise TemperatureError(f"{path}: fitted at {p.temp_c} C, not {temp_c} C")
    return p


def _between(t: float, nodes: dict[float, Params]) -> tuple[Params, Params, float]:
    ts = sorted(nodes)
    if not ts[0] <= t <= ts[-1]:
        raise TemperatureError(f"{t} C is outside the nodes {ts[0]} - {ts[-1]} C")
    k = min(max(int(np.searchsorted(ts, t)) - 1, 0), len(ts) - 2)
    a, b = ts[k], ts[k + 1]
    return nodes[a], nodes[b], (t - a) / (b - a)


def _lin(x: float, y: float, w: float) -> float:
    return x + (y - x) * w


def kelvin(temp_c: float) -> float:
    return temp_c + 273.15


def _activation(i_a: float, t_a: float, i_b: float, t_b: float, temp_c: float) -> float:
    """Is at temp_c on the law ln Is = c - E / k T through (t_a, i_a) and (t_b, i_b)."""
    x, xa, xb = 1 / kelvin(temp_c), 1 / kelvin(t_a), 1 / kelvin(t_b)
    return math.exp(math.log(i_a) + (math.log(i_b) - math.log(i_a)) * (x - xa) / (xb - xa))


def interpolate(nodes: dict[float, Params], temp_c: float) -> Params:
    """The model's parameters at temp_c from those at the nodes (see the module's text)."""
    a, b, w = _between(temp_c, nodes)
    return Params(temp_c=temp_c, n_pos=_lin(a.n_pos, b.n_pos, w),
                  is_pos=_activation(a.is_pos, a.temp_c, b.is_pos, b.temp_c, temp_c),
                  n_neg=_lin(a.n_neg, b.n_neg, w),
                  is_neg=_activation(a.is_neg, a.temp_c, b.is_neg, b.temp_c, temp_c),
                  e_v=_lin(a.e_v, b.e_v, w), leak_a=_lin(a.leak_a, b.leak_a, w))


def corrected_laws(trim: Laws, cold: Params, hot: Params, temp_c: float) -> Laws:
    """The 27 C trim's laws carried to temp_c: n VT scaled as T, Is along the activation law
    through the saturation currents of cold and hot (a reference corner's runs)."""
    laws = []
    for law, ic, ih in ((trim.pos, cold.is_pos, hot.is_pos), (trim.neg, cold.is_neg, hot.is_neg)):
        scale = _activation(ic, cold.temp_c, ih, hot.temp_c, temp_c) / _activation(
            ic, cold.temp_c, ih, hot.temp_c, TRIM_C)
        laws.append(Polarity(n=law.n, nvt_v=law.n * thermal_voltage(temp_c),
                             is_a=law.is_a * scale))
    return Laws(*laws)


def reading(i: float, p: Params) -> float:
    """R = outp - outn = 2 (outp - vcmd) at Vclamp 0 (V)."""
    return 2 * outp(i, p, 0.0)


def trim_laws(p: Params) -> Laws:
    """The trim's two-point fit per polarity, made on the model's readings at p."""
    try:
        record = records.model_trim(p)
    except FitError as e:
        raise TemperatureError(f"no fit at {p.temp_c} C: {e}") from None
    return Laws(record.pos, record.neg)


def reading_error(p: Params, laws: Laws) -> tuple[float, float]:
    """The worst decoded / true - 1 (signed) over CURRENTS, and the current where it falls."""
    err = [readout.current(reading(i, p), laws) / i - 1 for i in CURRENTS]
    k = int(np.argmax(np.abs(err)))
    return float(err[k]), CURRENTS[k]


def macro_error(run: Path, process: str, temp_c: float, p: Params) -> float:
    """The worst |outp_model - outp| (V) against the macro's outp in the model bench's run."""
    d = folder(run, process, temp_c)
    cur, out, cmd = [], [], []
    for side in ("pos", "neg"):
        try:
            c = read_columns(d / f"model_macro_{side}.txt", ["op", "ip", "vc"])
        except TesterError as e:
            raise TemperatureError(str(e)) from None
        cur.append(c["ip"])
        out.append(c["op"])
        cmd.append(c["vc"])
    err, _ = worst_error(p, np.concatenate(cur), np.concatenate(out), np.concatenate(cmd))
    return abs(err)


@dataclass
class Row:
    temp_c: float
    params: Params
    source: str
    err_trim: float
    err_corrected: float
    err_fit: float


def corner_rows(run: Path, process: str, reference: tuple[Params, Params]
                ) -> tuple[list[Row], dict[float, float], Params]:
    """The sweep's rows at one process corner (the correction's law from reference, the cold
    and hot runs of tt), the checks against the transistors (mV) and the parameters fitted at
    the middle."""
    nodes = {t: load(run, process, t) for t in NODES}
    middle = load(run, process, MIDDLE)
    trimmed = trim_laws(nodes[TRIM_C])
    rows = []
    for t in SWEEP:
        p = nodes[t] if t in nodes else interpolate(nodes, t)
        rows.append(Row(t, p, "run" if t in nodes else "interpolated",
                        reading_error(p, trimmed)[0],
                        reading_error(p, corrected_laws(trimmed, *reference, t))[0],
                        reading_error(p, trim_laws(p))[0]))
    checks = {t: macro_error(run, process, t, nodes[t]) * 1e3 for t in NODES}
    checks[MIDDLE] = macro_error(run, process, MIDDLE, interpolate(nodes, MIDDLE)) * 1e3
    return rows, checks, middle


def table(process: str, rows: list[Row], checks: dict[float, float], middle: Params) -> str:
    lines = [f"### {process}", "",
             "| T (C) | n, I > 0 | Is, I > 0 (A) | n, I < 0 | Is, I < 0 (A) | e (mV) | "
             "leakage (fA) | error, 27 C trim (%) | error, corrected (%) | error, fit at T (%) | "
             "parameters |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        p = r.params
        lines.append(f"| {r.temp_c:.0f} | {p.n_pos:.4f} | {p.is_pos:.3e} | {p.n_neg:.4f} | "
                     f"{p.is_neg:.3e} | {p.e_v * 1e3:+.3f} | {p.leak_a * 1e15:+.1f} | "
                     f"{r.err_trim * 100:+.1f} | {r.err_corrected * 100:+.2f} | "
                     f"{r.err_fit * 100:+.2f} | {r.source} |")
    m = interpolate({r.temp_c: r.params for r in rows if r.source == "run"}, MIDDLE)
    lines += ["", "Model against the transistors' outp (10 pA - 100 nA, both signs): " + ", ".join(
        f"{t:.0f} C {checks[t]:.2f} mV" for t in NODES) + f"; at {MIDDLE:.0f} C with the "
        f"interpolated parameters {checks[MIDDLE]:.2f} mV.",
        f"At {MIDDLE:.0f} C, interpolated / fitted by the run: n {m.n_pos:.4f} / "
        f"{middle.n_pos:.4f} and {m.n_neg:.4f} / {middle.n_neg:.4f}; Is {m.is_pos:.3e} / "
        f"{middle.is_pos:.3e} and {m.is_neg:.3e} / {middle.is_neg:.3e} A; e {m.e_v * 1e3:+.3f}"
        f" / {middle.e_v * 1e3:+.3f} mV; leakage {m.leak_a * 1e15:+.1f} / "
        f"{middle.leak_a * 1e15:+.1f} fA.", ""]
    return "\n".join(lines)


def report(run: Path, commit: str = "no commit given") -> str:
    parts = ["# Gralp temperature record",
             f"Generated by `python3 -m gralp.temperature` (make temperature) from {run}, the "
             f"runs of commit {commit}; do "
             "not edit. Model (gralp/model.py) with its parameters from the model bench run at "
             "each corner (schematic with the extracted input pair, logel's schematic), code 32, "
             "Vclamp 0. Supplies and passives are those of the process corner's row corner "
             "(tt 3.3 V typical, ss 3.0 V wcs, ff 3.6 V bcs). Errors are the worst decoded / "
             "true - 1 over +-10 pA .. +-100 nA, decoded with the 27 C trim's law as it stands, "
             "corrected to the temperature (n VT as T, Is by tt's activation between 0 and 70 "
             "C, at every process corner), and with a fit made at that temperature.", ""]
    reference = load(run, "tt", NODES[0]), load(run, "tt", NODES[-1])
    for process in PROCESSES:
        rows, checks, middle = corner_rows(run, process, reference)
        parts.append(table(process, rows, checks, middle))
    return "\n".join(parts)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="gralp.temperature", description=__doc__.splitlines()[0])
    ap.add_argument("run", type=Path)
    ap.add_argument("--out", type=Path, default=Path("doc/temperature.md"))
    ap.add_argument("--commit", default="no commit given",
                    help="the commit whose circuit the runs simulated (make temperature gives it)")
    args = ap.parse_args(argv)
    try:
        text = report(args.run, args.commit)
    except (TemperatureError, ModelError) as e:
        print(f"gralp.temperature: error: {e}", file=sys.stderr)
        return 1
    write_atomic(args.out, text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
