"""Tester interface: one batch call from points to measured results.

A point sets Vclamp, the trim code, the cell model and the tester current; its result is the
pipette error e = pip - vcmd, the reading outp - outn and the true current out of pip, as the
tester measures it. Two testers: FileTester replays a tester record, NgspiceTester simulates the
macro on the bench fixture (benches/fixture.inc).
"""
from __future__ import annotations

import csv
import json
import math
import operator
import os
import re
import shutil
import subprocess
from abc import ABC, abstractmethod
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

CODE_MIN, CODE_MID, CODE_MAX = 0, 32, 63
CELLS = (0, 1, 2)
# the columns of a tester record, SI units: V, code, cell, A, V, V, A
COLUMNS = ("vclamp", "code", "cell", "iin", "e", "reading", "i_true")

PROJECT_ROOT = Path(__file__).resolve().parent.parent


class TesterError(Exception):
    """A tester could not measure: `source` is the file or run at fault, `fault` says what."""

    def __init__(self, source, fault: str):
        self.source = str(source)
        self.fault = fault
        super().__init__(f"{self.source}: {fault}")


@dataclass(frozen=True)
class Point:
    """One tester setting.

    vclamp: command about the bath, V (-0.1 .. +0.1); code: trim code 0..63;
    cell: 0 current source iin with 1 GOhm returned to vcmd, 1 cell model 1 (1 GOhm to the
    bath), 2 cell model 2 (5 MOhm into 120 MOhm || 228 pF); iin: A out of pip, with cell 0.
    """

    vclamp: float
    code: int
    cell: int
    iin: float = 0.0

    def __post_init__(self):
        code, cell = operator.index(self.code), operator.index(self.cell)
        if not CODE_MIN <= code <= CODE_MAX:
            raise ValueError(f"trim code {code} is outside {CODE_MIN}..{CODE_MAX}")
        if cell not in CELLS:
            raise ValueError(f"cell model {cell} is not one of {CELLS}")
        object.__setattr__(self, "code", code)
        object.__setattr__(self, "cell", cell)
        object.__setattr__(self, "vclamp", float(self.vclamp))
        object.__setattr__(self, "iin", float(self.iin))

    def describe(self) -> str:
        return (f"Vclamp {self.vclamp * 1e3:+.1f} mV, code {self.code}, cell {self.cell}, "
                f"iin {self.iin:.6g} A")


# the references' columns of a tester record (V), where the tester reads logref's pins
REF_COLUMNS = ("v_p", "dv_p", "v_n", "dv_n")


@dataclass(frozen=True)
class References:
    """logref's references as a tester reads them at a point, magnitudes in V:
    V_p = refp - refc, dV_p = refpk - refp (the P copies at Iref and K Iref),
    V_n = refc - refn, dV_n = refn - refnk (the N copies)."""

    v_p: float
    dv_p: float
    v_n: float
    dv_n: float

    def of(self, sign: int) -> tuple[float, float]:
        """V_s and dV_s of the polarity with this sign (+1: P, MP's kind; -1: N)."""
        return (self.v_p, self.dv_p) if sign > 0 else (self.v_n, self.dv_n)


@dataclass(frozen=True)
class Result:
    """What the tester measured at a point: e (V), reading (V), i_true (A, out of pip), and
    logref's references where the tester reads them (None where it does not)."""

    e: float
    reading: float
    i_true: float
    refs: References | None = None


class Tester(ABC):
    """A tester: measures a batch of points."""

    @abstractmethod
    def measure(self, points: Sequence[Point]) -> list[Result]:
        """The results of the points, in their order; raises TesterError and then gives none."""


class Logged(Tester):
    """A tester that keeps every point it measured, with its result, in order."""

    def __init__(self, tester: Tester):
        self.tester = tester
        self.rows: list[tuple[Point, Result]] = []

    def measure(self, points: Sequence[Point]) -> list[Result]:
        points = list(points)
        results = self.tester.measure(points)
        if len(results) != len(points):
            raise TesterError(type(self.tester).__name__,
                              f"{len(results)} results for {len(points)} points")
        self.rows.extend(zip(points, results))
        return results


# --- replay of a tester record -----------------------------------------------------------------

def _number(value, where: str, source: Path, integer: bool = False) -> float | int:
    """A record value as a finite number (an integer where asked), else a TesterError."""
    if isinstance(value, bool) or value is None or isinstance(value, (list, dict)):
        raise TesterError(source, f"{where}: {value!r} is not a number")
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise TesterError(source, f"{where}: {value!r} is not a number") from None
    if not math.isfinite(x):
        raise TesterError(source, f"{where}: {value!r} is not a finite number")
    if integer:
        if x != int(x):
            raise TesterError(source, f"{where}: {value!r} is not an integer")
        return int(x)
    return x


def _record_rows(path: Path) -> list[tuple[str, dict]]:
    """The raw rows of a CSV or JSON record, each with its place in the file."""
    if not path.is_file():
        raise TesterError(path, "no such tester record file")
    suffix = path.suffix.lower()
    if suffix == ".csv":
        with open(path, newline="") as f:
            reader = csv.DictReader(f)
            if reader.fieldnames is None:
                raise TesterError(path, "empty file: no header line")
            header = [name.strip() for name in reader.fieldnames]
            missing = [c for c in COLUMNS if c not in header]
            if missing:
                raise TesterError(path, "missing column " + ", ".join(repr(c) for c in missing))
            reader.fieldnames = header
            return [(f"line {reader.line_num}", row) for row in reader]
    if suffix == ".json":
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as exc:
            raise TesterError(path, f"not valid JSON: {exc}") from None
        if isinstance(data, dict):
            data = data.get("points")
        if not isinstance(data, list) or not all(isinstance(r, dict) for r in data):
            raise TesterError(path, 'expected a list of points, or {"points": [...]}')
        rows = [(f"point {k + 1}", r) for k, r in enumerate(data)]
        for where, row in rows:
            missing = [c for c in COLUMNS if c not in row]
            if missing:
                raise TesterError(path, f"{where}: missing column "
                                  + ", ".join(repr(c) for c in missing))
        return rows
    raise TesterError(path, "unknown record format: expected a .csv or .json file")


class FileTester(Tester):
    """Replays a tester record: a CSV or JSON file of points with their results.

    Columns (CSV header or JSON keys): vclamp (V), code, cell, iin (A), e (V), reading (V),
    i_true (A), and logref's references v_p, dv_p, v_n, dv_n (V) in a record of a tester that
    reads them (all four or none); others are ignored. JSON is a list of objects or
    {"points": [...]}. A point is found by code and cell, and by vclamp within 1 nV and iin
    within 1 ppm.
    """

    def __init__(self, path):
        self.path = Path(path)
        self.rows: list[tuple[Point, Result]] = []
        for where, row in _record_rows(self.path):
            v = {c: _number(row[c], f"{where}, column {c!r}", self.path,
                            integer=c in ("code", "cell")) for c in COLUMNS}
            try:
                point = Point(v["vclamp"], v["code"], v["cell"], v["iin"])
            except ValueError as exc:
                raise TesterError(self.path, f"{where}: {exc}") from None
            present = [c for c in REF_COLUMNS if c in row and row[c] not in (None, "")]
            refs = None
            if present:
                missing = [c for c in REF_COLUMNS if c not in present]
                if missing:
                    raise TesterError(self.path, f"{where}: a reference without the others: "
                                      "missing " + ", ".join(repr(c) for c in missing))
                refs = References(*(_number(row[c], f"{where}, column {c!r}", self.path)
                                    for c in REF_COLUMNS))
            self.rows.append((point, Result(v["e"], v["reading"], v["i_true"], refs)))
        if not self.rows:
            raise TesterError(self.path, "the record holds no points")

    def _lookup(self, p: Point) -> Result:
        found = {r for q, r in self.rows
                 if q.code == p.code and q.cell == p.cell
                 and abs(q.vclamp - p.vclamp) <= 1e-9
                 and abs(q.iin - p.iin) <= 1e-6 * max(abs(q.iin), abs(p.iin)) + 1e-21}
        if not found:
            raise TesterError(self.path, f"the record lacks the point {p.describe()}")
        if len(found) > 1:
            raise TesterError(self.path, f"the point {p.describe()} is recorded with "
                                         f"{len(found)} different results")
        return found.pop()

    def measure(self, points: Sequence[Point]) -> list[Result]:
        return [self._lookup(p) for p in points]


# --- simulation in ngspice ---------------------------------------------------------------------

# ngspice's words for a failed run or a worthless result; a line with one fails the batch
_FAULT = re.compile(r"\berror\b|\baborted\b|\bfatal\b|not available|timestep too small|"
                    r"no such command|is not a valid .* line, ignored|undefined parameter|"
                    r"unable to open input file|too (few|many) parameters for subcircuit|"
                    r"^\s*Message: .*(failed to|cannot open|mismatched)", re.IGNORECASE)
_VALUE = re.compile(r"^\s*(e|r|i|vdd|eh|ih|rh|t|vp|dvp|vn|dvn)_(\d+)\s*=\s*(\S+)", re.MULTILINE)
_MARK = re.compile(r"^\s*grp_start_(\d+)\s*$", re.MULTILINE)
_PLOT = re.compile(r"^\s*plot_(\d+)\s+(\S+)\s*$", re.MULTILINE)
_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")
# ngspice's word when a transient met its "stop after" count
_STOPPED = re.compile(r"simulation interrupted|condition met: stop", re.IGNORECASE)
# a failed op that ngspice silently replaces by a transient one: its end is no DC solution
_TRAN_OP = re.compile(r"Transient op started", re.IGNORECASE)
_NAMES = {"e": "e", "r": "reading", "i": "i_true", "vdd": "v(vdd)"}
_REF_NAMES = {"vp": "V_p", "dvp": "dV_p", "vn": "V_n", "dvn": "dV_n"}
# the references as magnitudes, from logref's pins (References)
_REF_LETS = (("vp", "v(refp)-v(refc)"), ("dvp", "v(refpk)-v(refp)"),
             ("vn", "v(refc)-v(refn)"), ("dvn", "v(refn)-v(refnk)"))
# the macro on the fixture's nets: the channel alone, or the whole macro with its references
# loaded as the fixture loads them (benches/fixture.inc)
_DUT_CHANNEL = ["Xdut vdd 0 vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 "
                "gralp_channel"]
_DUT_WHOLE = ["Xdut vdd 0 vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 "
              "refp refpk refn refnk refc gralp",
              "Xrl refp refpk refn refnk refc refs_load"]


VBATH = 1.5          # V, the fixture's bath; the command source is VBATH + vclamp
IBIAS_A = 2e-6       # A, the fixture's reference current into ibias
SWEEP_STEP = 0.001    # V, the step of the command sweeps
LEAD = 10             # steps of each sweep below its lowest point, not reported (from rest)
SEEDED_LEAD = 2       # and from a solved state (.nodeset): each step costs ~4 Newton iterations
DEAD_ZONE_V = 0.02    # V, |Vclamp| below which a cell-model point is read after a wait
WAIT_S = 3.0          # s, the tester's wait at a dead-zone point
# s, the wait after power-up at a point whose operating point failed, by cell: cell model 2
# starts near its DC state but settles with its own tau of 1.1 ms (5 MOhm || 120 MOhm, 228 pF);
# from power-up the current source's reading must cross the dead zone on Cf, ~1 pF x 1 V / I,
# 10 ms at 100 pA
SETTLE_S = {0: 30e-3, 1: 3e-3, 2: 15e-3}
FALLBACK_S = 100e-6   # s, the transient op of a DC batch (its result is never taken)
# the most time points that a tester's read may take: a count, not seconds, so that a verdict does
# not hang on the machine's load; ngspice stops the transient there and the read fails
MAX_TIME_POINTS = 100000
SETTLE_FROM_V = 0.02  # V, the Vclamp of the operating point from which a cell-model read starts
SETTLED_V = 100e-6    # V, the most that e may still move over the second half of the wait
SETTLED_R_V = 0.5e-3  # V, and the reading: 1 % of the current at n VT = 26 mV
SETTLED_I_REL, SETTLED_I_A = 1e-2, 1e-13   # and the current, relative plus absolute
NODESET_SPAN_V = 0.25  # V, the farthest Vclamp from which a solved state seeds a sweep's start
NODESET_DECADES = 1.0  # and the farthest current through the element, in decades
BRIDGE_DECADES = 3.0   # a current source's point farther than that from every state: a DC sweep
BRIDGE_STEPS = 50      # of the source from the nearest state's current, in this many steps
# a run of current-source points at one Vclamp whose currents lie on a grid of LOG_STEP decades
# is one DC sweep of the fixture's log source (10^v(lgi) A), from LOG_LEAD steps above its largest
# current down to its smallest: each point solved from its neighbour, as the conformity bench
# sweeps, in place of a deck and an operating point a current
LOG_STEP = 0.25
LOG_LEAD = 1


def sweep_groups(points: Sequence[Point]) -> list[tuple[int, list[Point]]]:
    """Runs of consecutive points that differ only in vclamp, on the sweep's 1 mV grid and on
    the same side of Vclamp 0 (with a cell model, a sweep across it would cross the dead zone);
    or current-source points that differ only in their current, of one sign, on a grid of
    LOG_STEP decades (current groups).

    Each group is one DC sweep of the command source, from LEAD steps below its lowest Vclamp to
    its highest (a dead-zone point: from SETTLE_FROM_V, on the element MP's side, down to it),
    so that every reported point is solved by Newton from its neighbour's solution
    (near I = 0, the dead zone, and on the element MN's side at ss, an operating point solved from
    rest is ill-conditioned); a current group is one sweep of the log source from LOG_LEAD steps
    above its largest current down to its smallest. The lead-in points are never reported; a
    group in which ngspice needed its transient fallback anywhere is read again
    (NgspiceTester._run).
    """
    groups: list[tuple[int, list[Point]]] = []
    for k, p in enumerate(points):
        if groups and not dead_zone(p) and not dead_zone(groups[-1][1][0]):
            group = groups[-1][1]
            q = group[0]
            steps = (p.vclamp - q.vclamp) / SWEEP_STEP
            if (p.code, p.cell, p.iin) == (q.code, q.cell, q.iin) \
                    and abs(steps - round(steps)) < 1e-6 \
                    and (p.vclamp > 0) == (q.vclamp > 0) \
                    and all(abs(p.vclamp - r.vclamp) > 1e-12 for r in group):
                group.append(p)
                continue
            if _joins_currents(group, p):
                group.append(p)
                continue
        groups.append((k, [p]))
    return groups


def _joins_currents(group: Sequence[Point], p: Point) -> bool:
    """Whether p extends group as a current group: cell 0, the group's code and Vclamp, a
    current of the group's sign on its LOG_STEP grid, not yet in it."""
    q = group[0]
    if p.cell != 0 or q.cell != 0 or p.code != q.code or p.iin == 0 or q.iin == 0:
        return False
    if abs(p.vclamp - q.vclamp) > 1e-12 or (p.iin > 0) != (q.iin > 0):
        return False
    if len(group) > 1 and not current_group(group):
        return False
    steps = (math.log10(abs(p.iin)) - math.log10(abs(q.iin))) / LOG_STEP
    return abs(steps - round(steps)) < 1e-6 and all(
        abs(math.log10(abs(p.iin)) - math.log10(abs(r.iin))) > 1e-6 for r in group)


def current_group(group: Sequence[Point]) -> bool:
    """A group of current-source points at one Vclamp that differ in current (a log sweep)."""
    return len(group) > 1 and group[0].cell == 0 and group[1].iin != group[0].iin


def _log_top(group: Sequence[Point]) -> float:
    """log10 of the current at which a current group's sweep starts (LOG_LEAD steps above its
    largest)."""
    return max(math.log10(abs(q.iin)) for q in group) + LOG_LEAD * LOG_STEP


def dead_zone(p: Point) -> bool:
    """A point whose cell draws almost no current (a cell model near Vclamp 0): both elements
    are nearly off and the null relaxes over seconds. It is swept alone (a sweep across it
    would cross the dead zone), or solved at its own Vclamp from a dead-zone state of its cell
    model where there is one; where that fails it is read after a wait of WAIT_S."""
    return p.cell in (1, 2) and abs(p.vclamp) < DEAD_ZONE_V


def element_current(p: Point) -> float:
    """The current through the feedback element at a point, nominally (A; 0 in the dead zone):
    the source's on cell 0, Vclamp over the cell model's resistance to the bath otherwise."""
    if dead_zone(p):
        return 0.0
    if p.cell == 0:
        return p.iin
    return p.vclamp / (1e9 if p.cell == 1 else 125e6)


def mn_side(p: Point) -> bool:
    """A cell-model point on the element MN's side (Vclamp below the dead zone)."""
    return p.cell in (1, 2) and not dead_zone(p) and p.vclamp < 0


def kind(p: Point) -> tuple:
    """What consecutive sweep groups share to run in one deck (from one seed): cell, current, and
    the side of Vclamp 0 (or the dead zone)."""
    return (p.cell, p.iin, "dead zone" if dead_zone(p) else p.vclamp > 0)


def group_kind(group: Sequence[Point]) -> tuple:
    """kind() of a group's first point; for a current group, its sign of current."""
    if current_group(group):
        return (0, "log sweep", group[0].iin > 0)
    return kind(group[0])


def sweep_start(group: Sequence[Point]) -> float:
    """The Vclamp at which a group's sweep starts (its operating point)."""
    if dead_zone(group[0]):
        return SETTLE_FROM_V
    if current_group(group):
        return group[0].vclamp
    return min(q.vclamp for q in group) - LEAD * SWEEP_STEP


def start_point(group: Sequence[Point]) -> Point:
    """The point at which a group's sweep starts: its Vclamp, and for a current group its
    current (LOG_LEAD steps above the largest)."""
    p = group[0]
    iin = p.iin
    if current_group(group):
        iin = math.copysign(10 ** _log_top(group), p.iin)
    return Point(sweep_start(group), p.code, p.cell, iin)


_IC = re.compile(r"^\.ic\s+(v\([^)\s]+\))\s*=\s*(\S+)\s*$")
# nodes that the trim code sets (the pins, their rails, the DAC's switches): a state of another
# code must not hold them, or the op starts from the other code's DAC and needs gmin stepping
_CODE_NODES = re.compile(r"^v\((trim\d|t\ds|xdut\.xcore\.xdac\.[^)]*)\)$")


def nodeset_lines(path: Path, skip_code: bool = False) -> list[str]:
    """ngspice's wrnodev file (lines ".ic v(node) = value") as .nodeset lines, less the nodes
    that the trim code sets with skip_code; a line of another form, or a value that is no
    number, raises."""
    out = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        m = _IC.match(line)
        if m is None:
            raise TesterError(path, f"not a node state line: {line!r}")
        float(m.group(2))
        if not (skip_code and _CODE_NODES.match(m.group(1))):
            out.append(f".nodeset {m.group(1)}={m.group(2)}")
    if not out:
        raise TesterError(path, "holds no node state")
    return out


def _usable(path: Path) -> bool:
    """A state file that ngspice wrote whole (a garbled one is passed over, not used)."""
    try:
        nodeset_lines(path)
    except (TesterError, ValueError, OSError):
        return False
    return True


@dataclass(frozen=True)
class State:
    """A solved DC state, written by ngspice at the end of a group's sweep."""

    cell: int
    iin: float
    vclamp: float
    temp: float | None
    vdd: float | None
    path: Path


# the solved states of each work folder: testers that share one (the offset bench's trim and
# corner testers) share them
_STATES: dict[Path, list[State]] = {}
_WRITTEN: dict[Path, int] = {}


def _outside_fallback_groups(lines: list[str]) -> list[str]:
    """The log's lines less those of the groups (from one group marker to the next) in which
    ngspice fell back to a transient op: their errors belong to a group that is read again."""
    sections = [[]]
    for line in lines:
        if _MARK.match(line):
            sections.append([])
        sections[-1].append(line)
    return [line for section in sections if not any(_TRAN_OP.search(x) for x in section)
            for line in section]


class NgspiceTester(Tester):
    """Simulates the macro in ngspice, one deck a batch (of at most `chunk` points).

    The deck includes the corner header (models, .temp, .param vdd, .option seed), the leaf
    cells netlist, the top subcircuit (netlist/gralp.sp) and the bench fixture
    (benches/fixture.inc), then for each group of points (sweep_groups) sets code, cell and iin
    with alterparam, resets and sweeps the command source over the group's Vclamps. Consecutive
    groups of one kind run in one deck, whose sweeps start from the solved state (.nodeset, less
    the trim code's nodes) nearest in element current and Vclamp that an earlier deck of this
    work folder wrote (ngspice's wrnodev at the end of each sweep): from rest, each operating
    point took ngspice's gmin stepping, ~2000 Newton iterations and 4 s. With
    override, `.temp` and `.param vdd` follow the includes, so the same mismatch sample runs at
    other conditions than the corner. Where temp and vdd are
    given, the run is checked to have been made at them (ngspice's TEMP and v(vdd)).
    """

    def __init__(self, header, netlist, workdir, *, temp: float | None = None,
                 vdd: float | None = None, override: bool = False, top=None, fixture=None,
                 max_points: int = MAX_TIME_POINTS, chunk: int = 40, ngspice: str = "ngspice",
                 read: str = "dc", refs: bool = False, ibias: float = IBIAS_A,
                 name: str = "deck"):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.top = Path(top or PROJECT_ROOT / "netlist" / "gralp.sp").resolve()
        self.fixture = Path(fixture or PROJECT_ROOT / "benches" / "fixture.inc").resolve()
        for path in (self.header, self.netlist, self.top, self.fixture):
            if not path.is_file():
                raise TesterError(path, "no such file (included by the tester deck)")
        if override and (temp is None or vdd is None):
            raise ValueError("an override needs both temp and vdd")
        exe = shutil.which(ngspice)
        if exe is None:
            raise TesterError(ngspice, "ngspice is not found on PATH")
        self.ngspice = exe
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.temp, self.vdd, self.override = temp, vdd, override
        self.max_points, self.chunk, self.name = int(max_points), int(chunk), name
        if self.max_points < 1:
            raise ValueError(f"max_points is a count of time points, not {max_points!r}")
        if read not in ("dc", "transient"):
            raise ValueError(f"read is 'dc' or 'transient', not {read!r}")
        self.read = read
        self.refs = bool(refs)
        if not (math.isfinite(ibias) and ibias > 0):
            raise ValueError(f"ibias is a current above 0 A, not {ibias!r}")
        self.ibias = float(ibias)

    def preamble(self, title: str = "gralp tester batch") -> list[str]:
        """A deck's title and includes (header, leaf cells, top, fixture), the override, then the
        macro on the fixture (gralp with its references loaded where this tester reads them, else
        the channel alone, gralp_channel)."""
        lines = [f"* {title}",
                 f'.include "{self.header}"',
                 f'.include "{self.netlist}"',
                 f'.include "{self.top}"',
                 f'.include "{self.fixture}"']
        if self.override:
            lines += [f".temp {self.temp!r}", f".param vdd={self.vdd!r}"]
        if self.ibias != IBIAS_A:
            lines += [f".param ibias_a={self.ibias!r}"]
        return lines + (_DUT_WHOLE if self.refs else _DUT_CHANNEL)

    def deck(self, points: Sequence[Point], settle: bool = False,
             nodeset: Sequence[str] = (), states: dict | None = None,
             at_point: bool = False) -> str:
        """The ngspice deck of one batch: one DC sweep a group.

        A group of points is a sweep of the command source (sweep_groups); a dead-zone point is
        a group of its own. With settle, each point is instead read as a tester reads it: a
        transient from power-up to its wait (WAIT_S for a dead-zone point, SETTLE_S by cell
        otherwise), whose last point is taken; e, the reading and the current at half the wait are
        kept too, and a point whose e moved by more than SETTLED_V (its reading by SETTLED_R_V,
        its current by 1%) over the second half fails; each transient stops after max_points
        time points, and a read that ends short of its wait fails. nodeset: .nodeset lines, the
        start of every sweep's operating point; states: group's first index -> file to which
        ngspice writes the state at the end of that group's sweep or read; at_point: a dead-zone
        point is solved at its own Vclamp (from a dead-zone state in nodeset), not swept down to
        from SETTLE_FROM_V.
        """
        lines = self.preamble()
        if not settle:
            # a group whose operating point falls back to a transient op is read again, so its
            # fallback need not settle: a short one (the rows' own is 5 ms, which costs ~30 s)
            lines += [f".option optran=0 0 1 1u {FALLBACK_S!r} 0"]
        lines += list(nodeset)
        lines += [".control", "set numdgt=10", "set num_threads=1"]
        groups = [(k, [p]) for k, p in enumerate(points)] if settle else sweep_groups(points)
        params: list[str] = []
        for first, group in groups:
            p = group[0]
            lines += [f"echo grp_start_{first}"]
            if settle:
                wait = WAIT_S if dead_zone(p) else SETTLE_S[p.cell]
                k = first
                lines += [f"alterparam code={p.code}",
                          f"alterparam cell={p.cell}",
                          f"alterparam iin={p.iin!r}"]
                if p.cell in (1, 2):
                    # from the operating point at Vclamp +20 mV (the element's MP side, where
                    # Newton converges), the command steps to the point's Vclamp in 10 us at
                    # 1 ms, and the tester waits
                    v0, v1 = VBATH + SETTLE_FROM_V, VBATH + p.vclamp
                    wait += 1e-3
                    lines += [f"alterparam vclamp={SETTLE_FROM_V!r}",
                              "reset",
                              f"alter @vcmd[pwl] = [ 0 {v0!r} 1m {v0!r} 1.01m {v1!r} ]",
                              f"stop after {self.max_points}",
                              f"tran {wait / 1000!r} {wait!r} 0 {wait / 100!r}",
                              "delete all"]
                else:
                    # from power-up: the supply and the reference current ramp together in
                    # 100 us, and the tester waits
                    lines += [f"alterparam vclamp={p.vclamp!r}",
                              "reset",
                              "let vsup = @vdd[dc]",
                              "alter @vdd[pwl] = [ 0 0 100u $&vsup ]",
                              f"alter @iib[pwl] = [ 0 0 100u {self.ibias!r} ]",
                              f"stop after {self.max_points}",
                              f"tran 10u {wait!r} 0 {wait / 100!r} uic",
                              "delete all"]
                lines += ["let ev = v(pip)-v(vcmd)",
                          "let rv = v(outp)-v(outn)",
                          "let iv = i(vipip)",
                          "let vv = v(vdd)"] + self._ref_vectors() + [
                          "let nl = length(ev) - 1",
                          f"meas tran eh_{k} find ev at={wait / 2!r}",
                          f"meas tran ih_{k} find iv at={wait / 2!r}",
                          f"meas tran rh_{k} find rv at={wait / 2!r}",
                          f"let e_{k} = ev[nl]",
                          f"let r_{k} = rv[nl]",
                          f"let i_{k} = iv[nl]",
                          f"let vdd_{k} = vv[nl]",
                          f"let t_{k} = time[nl]",
                          f"print e_{k} r_{k} i_{k} vdd_{k} t_{k}"]
                lines += self._ref_lines(k, "[nl]")
                lines += [
                          f"echo plot_{k} $curplot"]
                if states and k in states:
                    lines += [f"wrnodev {self._here(states[k])}"]
                continue
            lo, hi = min(q.vclamp for q in group), max(q.vclamp for q in group)
            iin, ilog = p.iin, 0
            if current_group(group):
                # down the log source's decades from above the largest current; Iin carries 0
                top = _log_top(group)
                bottom = min(math.log10(abs(q.iin)) for q in group)
                iin, ilog = 0.0, (1 if p.iin > 0 else -1)
                sweep = f"dc vlgi {top!r} {bottom!r} {-LOG_STEP!r}"
                index = {j: round((top - math.log10(abs(q.iin))) / LOG_STEP)
                         for j, q in enumerate(group)}
            elif dead_zone(p) and at_point:
                # one step down onto it (a one-point sweep gives scalars, not vectors)
                start = 1
                sweep = (f"dc vcmd {VBATH + p.vclamp + SWEEP_STEP!r} {VBATH + p.vclamp!r} "
                         f"{-SWEEP_STEP!r}")
            elif dead_zone(p):
                # down into the dead zone from the element MP's side, where Newton converges
                start = round((SETTLE_FROM_V - p.vclamp) / SWEEP_STEP)
                sweep = (f"dc vcmd {VBATH + SETTLE_FROM_V!r} {VBATH + p.vclamp!r} "
                         f"{-SWEEP_STEP!r}")
            else:
                start = SEEDED_LEAD if nodeset else LEAD
                sweep = f"dc vcmd {VBATH + lo - start * SWEEP_STEP!r} {VBATH + hi!r} {SWEEP_STEP!r}"
            if not current_group(group):
                index = {j: start + round((q.vclamp - lo) / SWEEP_STEP)
                         for j, q in enumerate(group)}
            if first == groups[0][0]:
                # the deck's first group: its parameters are in the deck's text (below), so
                # no reset, which costs as much as loading the deck (~0.7 s)
                params = [f".param vclamp={lo!r} code={p.code} cell={p.cell} iin={iin!r} "
                          f"ilog={ilog}"]
            else:
                lines += [f"alterparam vclamp={lo!r}",
                          f"alterparam code={p.code}",
                          f"alterparam cell={p.cell}",
                          f"alterparam iin={iin!r}",
                          f"alterparam ilog={ilog}",
                          "reset"]
            lines += [sweep,
                      "let ev = v(pip)-v(vcmd)",
                      "let rv = v(outp)-v(outn)",
                      "let iv = i(vipip)",
                      "let vv = v(vdd)"] + self._ref_vectors()
            for j, q in enumerate(group):
                k = first + j
                at = f"[{index[j]}]"
                lines += [f"let e_{k} = ev{at}",
                          f"let r_{k} = rv{at}",
                          f"let i_{k} = iv{at}",
                          f"let vdd_{k} = vv{at}",
                          f"print e_{k} r_{k} i_{k} vdd_{k}"]
                lines += self._ref_lines(k, at)
                lines += [
                          f"echo plot_{k} $curplot"]
            if states and first in states:
                lines += [f"wrnodev {self._here(states[first])}"]
        lines += [".endc", ".end", ""]
        if params:
            at = lines.index(".control")
            lines[at:at] = params
        return "\n".join(lines)

    def _ref_vectors(self) -> list[str]:
        """The control lines that make the references' vectors of an analysis, once a group;
        none where this tester does not read them."""
        return [f"let {name}w = {expr}" for name, expr in _REF_LETS] if self.refs else []

    def _ref_lines(self, k: int, at: str) -> list[str]:
        """The control lines that print the references of point k (index `at` of the vectors
        of _ref_vectors); none where this tester does not read them."""
        if not self.refs:
            return []
        return ([f"let {name}_{k} = {name}w{at}" for name, _ in _REF_LETS]
                + ["print " + " ".join(f"{name}_{k}" for name, _ in _REF_LETS)])

    def measure(self, points: Sequence[Point]) -> list[Result]:
        points = list(points)
        results: list[Result] = []
        for start in range(0, len(points), self.chunk):
            results += self._run(points[start:start + self.chunk])
        return results

    def _run(self, points: list[Point]) -> list[Result]:
        """One batch. A group whose operating point ngspice reached only by its transient
        fallback (no DC solution), or whose fallback itself failed, is measured again, point by
        point, as a tester reads it: a transient that must have settled (deck with settle)."""
        if self.read == "transient":
            # every point read as a tester reads it, with its wait (design review DR6)
            text, log = self._ngspice(self.deck(points, settle=True), self.name + "_settle")
            if self._fallbacks(text, points, settle=True):
                raise TesterError(log, "a transient from power-up fell back to a transient op")
            return self._parse(text, points, log, settle=True)
        # one deck a run of groups of one kind, whose sweeps start from the nearest solved state
        # of that kind (an operating point from rest needs ngspice's gmin stepping, ~2000
        # Newton iterations; from a neighbour's state, tens). A run whose groups fell back is
        # read again at once, so that its settled ends seed the runs after it.
        results: list[Result | None] = [None] * len(points)
        for index in self._runs_of_a_kind(points):
            sub = [points[k] for k in index]
            dz_seed = self._seed_dead_zone(sub)
            seed = dz_seed or self._seed(sub) or self._bridge(sub)
            if seed is None and dead_zone(sub[0]):
                # a dead-zone point with no state at all to sweep from: read after its wait
                lost = list(range(len(sub)))
            elif seed is None and mn_side(sub[0]):
                # from rest, the element MN's side failed at ss after ~100 s of gmin and source
                # stepping and a transient op: read as a tester reads it, ~8 s
                lost = list(range(len(sub)))
            else:
                states = {first: self._state_path() for first, _ in sweep_groups(sub)}
                text, log = self._ngspice(self.deck(sub, nodeset=nodeset_lines(seed.path, True)
                                                    if seed else (), states=states,
                                                    at_point=dz_seed is not None),
                                          self.name, forgive_fallbacks=True)
                lost = self._fallbacks(text, sub)
                for k, r in zip(index, self._parse(text, sub, log, skip=lost)):
                    results[k] = r
                self._keep(sweep_groups(sub), lost, states)
            if lost:
                again = [sub[j] for j in lost]
                # the settled end of each read is kept as a state too. Its operating point is
                # solved from rest: from a solved state's .nodeset (6 digits) the same dead-zone
                # read at ff took 273 s in place of 86, both by the trapezoidal rule
                # (doc/notes/ci-time-dead-zone.md)
                states = {k: self._state_path() for k in range(len(again))}
                text, log = self._ngspice(self.deck(again, settle=True, states=states),
                                          self.name + "_settle")
                if self._fallbacks(text, again, settle=True):
                    raise TesterError(log, "a transient from power-up fell back to a transient op")
                for j, r in zip(lost, self._parse(text, again, log, settle=True)):
                    results[index[j]] = r
                self._keep([(k, [p]) for k, p in enumerate(again)], [], states)
        return results

    @staticmethod
    def _runs_of_a_kind(points: list[Point]) -> list[list[int]]:
        """The points' indices, in runs of consecutive sweep groups of one kind."""
        runs: list[list[int]] = []
        last = None
        for first, group in sweep_groups(points):
            if not runs or group_kind(group) != last:
                runs.append([])
            runs[-1] += range(first, first + len(group))
            last = group_kind(group)
        return runs

    def _here(self, path: Path) -> str:
        """A file of the work folder as the deck's control lines name it: relative to the folder
        where ngspice runs, since ngspice lower-cases the words of a control line, so an
        absolute path with capitals (a folder of mktemp's) names a folder that does not exist."""
        return str(Path(path).relative_to(self.workdir))

    def _state_path(self) -> Path:
        n = _WRITTEN[self.workdir] = _WRITTEN.get(self.workdir, 0) + 1
        folder = self.workdir / "states"
        folder.mkdir(exist_ok=True)
        path = folder / f"{self.name}_{n}.ic"
        path.unlink(missing_ok=True)
        return path

    def _seed(self, sub: list[Point]) -> State | None:
        """The solved state nearest to the first group's start: the element's current of the
        same sign (or both in the dead zone) within NODESET_DECADES, Vclamp within
        NODESET_SPAN_V; at this tester's conditions before others, then the nearest current,
        the nearest Vclamp, the last."""
        start = start_point(sweep_groups(sub)[0][1])
        v0, p = start.vclamp, start
        i0 = element_current(start)
        near = []
        for n, s in enumerate(_STATES.get(self.workdir, [])):
            i1 = element_current(Point(s.vclamp, p.code, s.cell, s.iin))
            if (i0 == 0) != (i1 == 0) or i0 * i1 < 0 or abs(s.vclamp - v0) > NODESET_SPAN_V:
                continue
            decades = abs(math.log10(i1 / i0)) if i0 else 0.0
            if decades > NODESET_DECADES:
                continue
            near.append(((s.temp, s.vdd) != (self.temp, self.vdd), decades,
                         abs(s.vclamp - v0), -n, s))
        return min(near, key=lambda x: x[:4])[4] if near else None

    def _seed_dead_zone(self, sub: list[Point]) -> State | None:
        """For a dead-zone point: a solved dead-zone state of its cell model within DEAD_ZONE_V
        (this tester's conditions first, then the nearest Vclamp, the last), from which it is
        solved at its own Vclamp; None where there is none."""
        p = sub[0]
        if not dead_zone(p):
            return None
        near = [((s.temp, s.vdd) != (self.temp, self.vdd), abs(s.vclamp - p.vclamp), -n, s)
                for n, s in enumerate(_STATES.get(self.workdir, []))
                if s.cell == p.cell and dead_zone(Point(s.vclamp, p.code, s.cell))
                and abs(s.vclamp - p.vclamp) <= DEAD_ZONE_V]
        return min(near, key=lambda x: x[:3])[3] if near else None

    def _bridge(self, sub: list[Point]) -> State | None:
        """For a current-source point with no state near enough: a DC sweep of the source, at
        the group's start, from the current of the nearest state of the same sign (within
        BRIDGE_DECADES; this tester's conditions first) to the point's, in BRIDGE_STEPS steps,
        that writes its end state; None where there is no such state or the sweep fell back.
        (A cell model's sweep of the command across the dead zone from the other side's state
        fell back at ss and took longer than the point's own fallback.)"""
        p = start_point(sweep_groups(sub)[0][1])
        v0 = p.vclamp
        if p.cell != 0 or p.iin == 0:
            return None
        near = []
        for n, s in enumerate(_STATES.get(self.workdir, [])):
            i1 = element_current(Point(s.vclamp, p.code, s.cell, s.iin))
            if i1 * p.iin <= 0 or abs(s.vclamp - v0) > NODESET_SPAN_V:
                continue
            decades = abs(math.log10(i1 / p.iin))
            if decades <= BRIDGE_DECADES:
                near.append(((s.temp, s.vdd) != (self.temp, self.vdd), decades, -n, s, i1))
        if not near:
            return None
        *_, seed, i1 = min(near, key=lambda x: x[:3])
        path = self._state_path()
        lines = self.preamble("gralp tester: a bridge to a new current")
        lines += [f".option optran=0 0 1 1u {FALLBACK_S!r} 0"]
        lines += nodeset_lines(seed.path, True)
        lines += [f".param vclamp={v0!r} code={p.code} cell=0 iin={i1!r}",
                  ".control", "set num_threads=1", "echo grp_start_0",
                  f"dc iin {i1!r} {p.iin!r} {(p.iin - i1) / BRIDGE_STEPS!r}",
                  f"wrnodev {self._here(path)}", ".endc", ".end", ""]
        text, _ = self._ngspice("\n".join(lines), self.name + "_bridge", forgive_fallbacks=True)
        if _TRAN_OP.search(text) or not path.is_file() or not _usable(path):
            return None
        state = State(0, p.iin, v0, self.temp, self.vdd, path)
        _STATES.setdefault(self.workdir, []).append(state)
        return state

    def _keep(self, groups: list[tuple[int, list[Point]]], lost: Sequence[int],
              states: dict) -> None:
        """Keep the states that ngspice wrote at the end of the groups (first index, points)
        that did not fall back."""
        for first, group in groups:
            path = states[first]
            if first in lost or not path.is_file() or not _usable(path):
                continue
            end = group[0].vclamp if dead_zone(group[0]) else max(q.vclamp for q in group)
            iin = group[0].iin
            if current_group(group):
                # the log sweep ends at its smallest current
                iin = min((q.iin for q in group), key=abs)
            _STATES.setdefault(self.workdir, []).append(
                State(group[0].cell, iin, end, self.temp, self.vdd, path))

    def run(self, text: str, name: str) -> str:
        """Run a deck of another bench's own in this tester's work folder; its log's text (any
        error or a non-zero exit raises)."""
        return self._ngspice(text, name)[0]

    def _ngspice(self, text: str, name: str, forgive_fallbacks: bool = False) -> tuple[str, Path]:
        """Run one deck; its log's text. Any error or a non-zero exit raises; with
        forgive_fallbacks, but for the errors in a group whose operating point fell back to a
        transient op (that group is measured again)."""
        deck, log = self.workdir / f"{name}.sp", self.workdir / f"{name}.log"
        deck.write_text(text)
        log.unlink(missing_ok=True)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        proc = subprocess.Popen([self.ngspice, "-b", deck.name, "-o", log.name],
                                cwd=self.workdir, env=env, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                start_new_session=True)
        stdout, stderr = proc.communicate()
        text = log.read_text(errors="replace") if log.is_file() else ""
        if _STOPPED.search(text):
            raise TesterError(log, f"a transient stopped at its limit of {self.max_points} time "
                                   "points before the end of its wait")
        lines = text.splitlines()
        fell_back = False
        if forgive_fallbacks:
            kept = _outside_fallback_groups(lines)
            fell_back = len(kept) < len(lines)
            lines = kept
        faults = [line.strip() for line in lines + (stdout + "\n" + stderr).splitlines()
                  if _FAULT.search(line)]
        # ngspice exits with 1 when its last analysis failed: where that was a fallback group's
        # (its group is read again) and nothing failed outside such groups, the run stands
        if proc.returncode != 0 and not (fell_back and proc.returncode == 1 and not faults):
            raise TesterError(log, f"ngspice exited with {proc.returncode}"
                              + (": " + " | ".join(faults[:5]) if faults else ""))
        if faults:
            raise TesterError(log, "ngspice printed an error: " + " | ".join(faults[:5]))
        return text, log

    @staticmethod
    def _fallbacks(text: str, points: list[Point], settle: bool = False) -> list[int]:
        """The points of the groups in which ngspice fell back to a transient op (by the last
        group marker before each fallback), in order."""
        groups = [(k, [p]) for k, p in enumerate(points)] if settle else sweep_groups(points)
        marks = [(m.start(), int(m.group(1))) for m in _MARK.finditer(text)]
        hit = set()
        for m in _TRAN_OP.finditer(text):
            before = [k for at, k in marks if at < m.start()]
            hit.add(before[-1] if before else groups[0][0])
        return [first + j for first, group in groups if first in hit for j in range(len(group))]

    @staticmethod
    def _values(values: dict, k: int, prefix: str, p: Point, log: Path) -> dict[str, float]:
        """e, r, i, vdd of point k as numbers."""
        got = {}
        for name in _NAMES:
            if (prefix + name, k) not in values:
                raise TesterError(log, f"no value of {_NAMES[name]} for point {k} "
                                       f"({p.describe()})")
            raw = values[(prefix + name, k)]
            try:
                x = float(raw)
            except ValueError:
                x = math.nan
            if not math.isfinite(x):
                raise TesterError(log, f"{_NAMES[name]} of point {k} ({p.describe()}) "
                                       f"is not a number: {raw!r}")
            got[name] = x
        return got

    def _references(self, values: dict, k: int, p: Point, log: Path) -> References | None:
        """The references of point k as numbers; None where this tester does not read them."""
        if not self.refs:
            return None
        got = []
        for name in _REF_NAMES:
            raw = values.get((name, k))
            if raw is None:
                raise TesterError(log, f"no value of {_REF_NAMES[name]} for point {k} "
                                       f"({p.describe()})")
            try:
                x = float(raw)
            except ValueError:
                x = math.nan
            if not (math.isfinite(x) and x > 0):
                raise TesterError(log, f"{_REF_NAMES[name]} of point {k} ({p.describe()}) is "
                                       f"not a positive number: {raw!r}")
            got.append(x)
        return References(*got)

    def _parse(self, text: str, points: list[Point], log: Path, skip: Sequence[int] = (),
               settle: bool = False) -> list[Result | None]:
        """The results of the points (None for those in skip, which are measured again)."""
        values: dict[tuple[str, int], str] = {}
        for name, k, value in _VALUE.findall(text):
            values.setdefault((name, int(k)), value)
        plots = dict((int(k), plot) for k, plot in _PLOT.findall(text))
        results: list[Result | None] = []
        for k, p in enumerate(points):
            if k in skip:
                results.append(None)
                continue
            if settle:
                got = self._values(values, k, "", p, log)
                wait = WAIT_S if dead_zone(p) else SETTLE_S[p.cell]
                if p.cell in (1, 2):
                    wait += 1e-3
                end = values.get(("t", k))
                try:
                    end = float(end)
                except (TypeError, ValueError):
                    raise TesterError(log, f"no end time of the read of point {k} "
                                           f"({p.describe()})") from None
                if not end >= wait * (1 - 1e-9):
                    raise TesterError(log, f"the read of point {k} ({p.describe()}) stopped at "
                                           f"{end:.6g} s of its {wait:g} s: it reached the "
                                           f"limit of {self.max_points} time points")
                half = values.get(("eh", k))
                if half is None or not math.isfinite(float(half)):
                    raise TesterError(log, f"no e at half the wait for point {k} ({p.describe()})")
                if abs(got["e"] - float(half)) > SETTLED_V:
                    raise TesterError(log, f"point {k} ({p.describe()}) had not settled after "
                                           f"{wait:g} s: e moved from {float(half):.6g} V to "
                                           f"{got['e']:.6g} V over the second half of the wait")
                rhalf = values.get(("rh", k))
                # readings are read on the current source (the fit, the function's readings);
                # on the cell models only e is (the search, the offset)
                if p.cell == 0 and (rhalf is None or abs(got["r"] - float(rhalf)) > SETTLED_R_V):
                    raise TesterError(log, f"point {k} ({p.describe()}) had not settled after "
                                           f"{wait:g} s: its reading moved from {rhalf} V to "
                                           f"{got['r']:.6g} V over the second half of the wait")
                ihalf = values.get(("ih", k))
                if settle and p.cell != 2 and (ihalf is None or abs(got["i"] - float(ihalf))
                                               > SETTLED_I_REL * abs(got["i"]) + SETTLED_I_A):
                    raise TesterError(log, f"point {k} ({p.describe()}) had not settled after "
                                           f"{wait:g} s: its current moved from {ihalf} A to "
                                           f"{got['i']:.6g} A over the second half of the wait")
            else:
                got = self._values(values, k, "", p, log)
            if self.vdd is not None and abs(got["vdd"] - self.vdd) > 1e-6:
                raise TesterError(log, f"point {k} ran at vdd {got['vdd']:g} V, the tester is "
                                       f"set to {self.vdd:g} V")
            results.append(Result(got["e"], got["r"], got["i"],
                                  self._references(values, k, p, log)))
        groups = [(k, [p]) for k, p in enumerate(points)] if settle else sweep_groups(points)
        groups = [(first, group) for first, group in groups if first not in skip]
        seen = [plots.get(first) for first, _ in groups]
        inside = all(plots.get(first + j) == plots.get(first)
                     for first, group in groups for j in range(len(group)))
        if None in seen or len(set(seen)) != len(groups) or not inside:
            raise TesterError(log, "the points did not each run their own analysis")
        if self.temp is not None:
            temps = [float(t) for t in _TEMP.findall(text)]
            if not temps:
                raise TesterError(log, "ngspice did not report its temperature")
            wrong = [t for t in temps if abs(t - self.temp) > 1e-6]
            if wrong:
                raise TesterError(log, f"ngspice ran at {wrong[0]:g} C, the tester is set to "
                                       f"{self.temp:g} C")
        return results
