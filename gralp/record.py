"""The trim record: the code, the log law and the references per polarity, and the conditions of
the trim, as JSON.

A record is written whole or not at all: to a temporary file in the same folder, then renamed.
Its "format" names its version: gralp-trim-2 adds the references (logref's V_s and dV_s read at
the fit points, and the fitted c_s); an older record is refused, so that a reading is never
decoded without the references that the trim took.
"""
from __future__ import annotations

import json
import math
import os
import tempfile
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import references

RECORD_NAME = "trim.json"
FORMAT = "gralp-trim-2"
OLDER_FORMATS = ("gralp-trim-1",)


class RecordError(Exception):
    """A trim record that cannot be read: `source` is the file, `fault` what is wrong."""

    def __init__(self, source, fault: str):
        self.source = str(source)
        self.fault = fault
        super().__init__(f"{self.source}: {fault}")


@dataclass(frozen=True)
class Polarity:
    """The log law of one polarity: |Vlog| = n VT ln(|I| / Is)."""

    n: float      # slope factor, at the trim temperature
    nvt_v: float  # n VT, V
    is_a: float   # Is, A


@dataclass(frozen=True)
class Reference:
    """One polarity's referenced law,
    ln(|I| / iref_a) = ln k (|R| / 2 - V_s - c_v) / (dV_s - d_v) + ln_m:
    the designed numbers k, ln_m and iref_a (A) it was trimmed with, the fitted c_v and d_v (V;
    d_v the scale pair's offset), and V_s, dV_s as read at the trim's fit points (v_v, dv_v, V;
    their mean)."""

    k: float
    ln_m: float
    iref_a: float
    c_v: float
    v_v: float
    dv_v: float
    d_v: float = 0.0


REFERENCE_KEYS = ("k", "ln_m", "iref_a", "c_v", "v_v", "dv_v", "d_v")
# the largest fitted constants a record may hold: c_s is the copies' Vt against the element's
# and e - dcm (mV); d_s the scale pair's offset (the plan's budget is 0.9 % of dV_s)
C_MAX_V = 0.05
D_MAX_OF_DV = 0.05


def check_reference(name: str, r: Reference, source="trim record") -> None:
    """A record's reference must carry the macro's designed numbers (gralp.references) for its
    polarity and fitted constants of a sensible size; else RecordError."""
    bad = [k for k, x in asdict(r).items() if not math.isfinite(x)]
    if bad:
        raise RecordError(source, f"reference {name}: {', '.join(bad)} not a finite number")
    if abs(r.k - references.K) > 1e-9 * references.K:
        raise RecordError(source, f"reference {name}: K {r.k!r}, the macro's is {references.K!r}")
    if abs(r.ln_m - references.ln_m(name)) > 1e-9:
        raise RecordError(source, f"reference {name}: ln M {r.ln_m!r}, the macro's for {name} is "
                                  f"{references.ln_m(name)!r}")
    if abs(r.iref_a / references.iref() - 1) > 1e-9:
        raise RecordError(source, f"reference {name}: Iref {r.iref_a!r} A, the macro's is "
                                  f"{references.iref()!r} A")
    if not (r.v_v > 0 and r.dv_v > 0):
        raise RecordError(source, f"reference {name}: V_s and dV_s must be above 0")
    if abs(r.c_v) > C_MAX_V or abs(r.d_v) > D_MAX_OF_DV * r.dv_v:
        raise RecordError(source, f"reference {name}: c {r.c_v!r} V or d {r.d_v!r} V is out of "
                                  f"size (at most {C_MAX_V} V and {D_MAX_OF_DV:.0%} of dV_s)")


@dataclass
class TrimRecord:
    """The result of the production trim.

    code: trim code 0..63; m_v: m(code) = (e(+100 mV) + e(-100 mV)) / 2 on cell model 1, V;
    pos, neg: log law for I > 0 and I < 0 at the trim's conditions; ref: the referenced law of
    each polarity ({"pos": Reference, "neg": Reference}), or None for a trim on a tester that
    reads no references; conditions: temperature, supply, Vclamp points, currents; search: each
    measured code with m and e(+100 mV), e(-100 mV), in order.
    """

    code: int
    m_v: float
    pos: Polarity
    neg: Polarity
    conditions: dict = field(default_factory=dict)
    search: list = field(default_factory=list)
    ref: dict | None = None

    def to_json(self) -> dict:
        return {"format": FORMAT,
                "code": self.code,
                "m_v": self.m_v,
                "polarity": {"pos": asdict(self.pos), "neg": asdict(self.neg)},
                "reference": None if self.ref is None
                else {s: asdict(self.ref[s]) for s in ("pos", "neg")},
                "conditions": self.conditions,
                "search": self.search}

    @classmethod
    def from_json(cls, data, source="trim record") -> "TrimRecord":
        try:
            if data.get("format") in OLDER_FORMATS:
                raise RecordError(source, f"a {data['format']} record, older than {FORMAT}: it "
                                          "holds no references; trim again")
            if data.get("format") != FORMAT:
                raise RecordError(source, f"not a {FORMAT} record")
            pol = {}
            for s in ("pos", "neg"):
                p = data["polarity"][s]
                pol[s] = Polarity(float(p["n"]), float(p["nvt_v"]), float(p["is_a"]))
                if not (pol[s].nvt_v > 0 and pol[s].is_a > 0 and math.isfinite(pol[s].nvt_v)
                        and math.isfinite(pol[s].is_a)):
                    raise RecordError(source, f"polarity {s}: n VT and Is must be positive")
            ref = None
            if data["reference"] is not None:
                ref = {}
                for s in ("pos", "neg"):
                    r = data["reference"][s]
                    ref[s] = Reference(*(float(r[k]) for k in REFERENCE_KEYS))
                    check_reference(s, ref[s], source)
            return cls(int(data["code"]), float(data["m_v"]), pol["pos"], pol["neg"],
                       dict(data.get("conditions", {})), list(data.get("search", [])), ref)
        except RecordError:
            raise
        except (KeyError, TypeError, ValueError, AttributeError) as exc:
            raise RecordError(source, f"malformed trim record ({type(exc).__name__}: {exc})") \
                from None


def write_atomic(path, text: str) -> Path:
    """Write text to path through a temporary file in the same folder and a rename."""
    path = Path(path)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
            f.flush()
            os.fsync(f.fileno())
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def record_text(record: TrimRecord) -> str:
    """The record as JSON text; a non-finite number is refused (ValueError)."""
    return json.dumps(record.to_json(), indent=2, allow_nan=False) + "\n"


def write_record(record: TrimRecord, path) -> Path:
    """Write the record as JSON, atomically: on any failure no record is written."""
    return write_atomic(path, record_text(record))


def load_record(path) -> TrimRecord:
    """Read a trim record written by write_record."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(path, "no such trim record file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise RecordError(path, f"not valid JSON: {exc}") from None
    if not isinstance(data, dict):
        raise RecordError(path, "not a trim record")
    return TrimRecord.from_json(data, path)
