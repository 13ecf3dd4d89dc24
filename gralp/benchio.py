"""Environment and output of the benches that the sign-off tool runs.

The tool sets SIGNOFF_HEADER (models, .temp, .param vdd, .option seed of one corner and mismatch
sample), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (the work folder), SIGNOFF_CORNER,
SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_SEED. A bench prints its figures as lines "name = value" on
stdout, writes the trim record and a CSV of its points in its work folder, and exits non-zero
when a simulation fails; a failed bench leaves neither.
"""
from __future__ import annotations

import argparse
import csv
import io
import math
import os
import sys
from pathlib import Path
from typing import Callable, Iterable, Sequence

import numpy as np

from .fit import FitError
from .readout import ReadoutError
from .record import RECORD_NAME, RecordError, TrimRecord, record_text, write_atomic
from .tester import IBIAS_A, MAX_TIME_POINTS, REF_COLUMNS, NgspiceTester, Point, Result, TesterError

ENV_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED")
POINT_COLUMNS = ("stage", "temp", "vdd", "vclamp", "code", "cell", "iin", "e", "reading",
                 "i_true")


class SignoffError(Exception):
    """The bench's environment is incomplete or wrong."""


def env(name: str, empty: bool = False) -> str:
    """The value of a SIGNOFF_* variable; a missing one is an error, and so is an empty one
    unless `empty` (SIGNOFF_SEED is empty for a run without a mismatch sample)."""
    value = os.environ.get(name)
    if value is None or not (value.strip() or empty):
        raise SignoffError(f"the environment variable {name} is not set "
                           f"(the sign-off tool sets {', '.join(ENV_NAMES)})")
    return value.strip()


def env_float(name: str) -> float:
    value = env(name)
    try:
        x = float(value)
    except ValueError:
        raise SignoffError(f"{name}={value!r} is not a number") from None
    if not math.isfinite(x):
        raise SignoffError(f"{name}={value!r} is not a finite number")
    return x


def work_dir(out=None) -> Path:
    """The bench's work folder: --out, else $SIGNOFF_DIR; made if missing."""
    folder = Path(out if out else env("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def clear(folder: Path, *names: str) -> None:
    """Remove a previous run's outputs, so that a failed run leaves none."""
    for name in names:
        (folder / name).unlink(missing_ok=True)


def bench_arguments(module: str, doc: str, argv=None,
                    extra: Callable[[argparse.ArgumentParser], None] | None = None
                    ) -> argparse.Namespace:
    """The command line of a bench that the sign-off runs: --out and the tester's options, and
    the bench's own (extra)."""
    ap = argparse.ArgumentParser(prog=f"python3 -m {module}", description=doc.split("\n")[0])
    ap.add_argument("--out", help="work folder (default $SIGNOFF_DIR)")
    add_tester_arguments(ap)
    if extra is not None:
        extra(ap)
    return ap.parse_args(argv)


def corner_conditions() -> tuple[float, float]:
    """The corner's temperature (C) and supply (V)."""
    return env_float("SIGNOFF_TEMP"), env_float("SIGNOFF_VDD")


def add_tester_arguments(ap: argparse.ArgumentParser) -> None:
    ap.add_argument("--top", help="top subcircuit gralp (default netlist/gralp.sp)")
    ap.add_argument("--max-points", type=int, default=MAX_TIME_POINTS,
                    help="the most time points of one read's transient (default "
                         f"{MAX_TIME_POINTS}): a guard by count, so a verdict does not depend on "
                         "the machine's load")
    ap.add_argument("--read", choices=("dc", "transient"), default="dc",
                    help="dc: DC sweeps, a point read again as a tester reads it where its "
                         "operating point fails; transient: every point read so (design review DR6)")


def ngspice_tester(workdir: Path, args, *, temp: float, vdd: float,
                   override: bool, refs: bool = False, ibias: float = IBIAS_A) -> NgspiceTester:
    """An NgspiceTester on $SIGNOFF_HEADER and $SIGNOFF_NETLIST in the work folder; with refs,
    on the whole macro, reading logref's references at every point; ibias into the macro, A."""
    return NgspiceTester(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), workdir,
                         temp=temp, vdd=vdd, override=override, top=args.top,
                         max_points=args.max_points, read=args.read, refs=refs, ibias=ibias)


def sample(override: bool) -> dict:
    """The corner and mismatch sample, for the trim record's conditions."""
    return {"corner": env("SIGNOFF_CORNER"), "seed": env("SIGNOFF_SEED", empty=True) or None,
            "corner_temp_c": env_float("SIGNOFF_TEMP"), "corner_vdd_v": env_float("SIGNOFF_VDD"),
            "header": env("SIGNOFF_HEADER"), "netlist": env("SIGNOFF_NETLIST"),
            "override": override}


def figure(name: str, value) -> None:
    """Print one figure as "name = value"."""
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        text = str(int(value))
    else:
        text = f"{float(value):.6g}"
    print(f"{name} = {text}")


def worst(values: Sequence[float]) -> int:
    """The index of the largest |value| (the first of equals)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("the worst of an empty or non-finite set")
    return int(np.argmax(np.abs(values)))


def point_rows(rows: Iterable[tuple[Point, Result]], **extra) -> list[dict]:
    """Tester points with their results as CSV rows (SI units), with extra columns; the
    references' columns where the tester read them."""
    out = []
    for p, r in rows:
        row = dict(extra, vclamp=p.vclamp, code=p.code, cell=p.cell, iin=p.iin, e=r.e,
                   reading=r.reading, i_true=r.i_true)
        if r.refs is not None:
            row.update(zip(REF_COLUMNS, (r.refs.v_p, r.refs.dv_p, r.refs.v_n, r.refs.dv_n)))
        out.append(row)
    return out


def points_text(rows: list[dict]) -> str:
    columns = list(POINT_COLUMNS)
    for row in rows:
        columns += [c for c in row if c not in columns]
    buf = io.StringIO()
    writer = csv.DictWriter(buf, fieldnames=columns, restval="", lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({k: repr(v) if isinstance(v, float) else v for k, v in row.items()})
    return buf.getvalue()


def write_points(path: Path, rows: list[dict]) -> Path:
    """Write the points CSV, atomically; it replays through FileTester."""
    return write_atomic(path, points_text(rows))


def write_outputs(folder: Path, record: TrimRecord, csv_name: str, rows: list[dict]) -> None:
    """Write the points CSV, then the trim record (last, so that it marks a whole run)."""
    text = record_text(record)
    write_points(folder / csv_name, rows)
    write_atomic(folder / RECORD_NAME, text)


def run_cli(prog: str, body: Callable[[], None]) -> int:
    """Run a bench; a failure goes to stderr and gives exit status 1."""
    try:
        body()
    except (TesterError, FitError, RecordError, ReadoutError, SignoffError, OSError,
            ValueError) as exc:
        sys.stdout.flush()
        print(f"{prog}: error: {exc}", file=sys.stderr)
        return 1
    return 0


def post_main(prog: str, argv, table: str, figures_of: Callable[[Path], dict],
              errors: tuple) -> int:
    """A deck's post step: figures from the table it wrote (argv[0], or $SIGNOFF_DIR/table),
    printed as "name = value" (text entries as "name: text"). A missing or unreadable table
    prints the fault and returns 1; no table named and no SIGNOFF_DIR returns 2."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / table
    else:
        print(f"{prog}: give the table, or run under the sign-off tool (SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    try:
        values = figures_of(path)
    except errors as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name}: {value}" if isinstance(value, str) else f"{name} = {value:.6g}")
    return 0
