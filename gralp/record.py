"""The trim record: the code, the log law per polarity and the conditions of the trim, as JSON.

A record is written whole or not at all: to a temporary file in the same folder, then renamed.
"""
from __future__ import annotations

import json
import math
import os
import tempfile
from dataclasses import asdict, dataclass, field
from pathlib import Path

RECORD_NAME = "trim.json"
FORMAT = "gralp-trim-1"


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


@dataclass
class TrimRecord:
    """The result of the production trim.

    code: trim code 0..63; m_v: m(code) = (e(+100 mV) + e(-100 mV)) / 2 on cell model 1, V;
    pos, neg: log law for I > 0 and I < 0; conditions: temperature, supply, Vclamp points,
    currents; search: each measured code with m and e(+100 mV), e(-100 mV), in order.
    """

    code: int
    m_v: float
    pos: Polarity
    neg: Polarity
    conditions: dict = field(default_factory=dict)
    search: list = field(default_factory=list)

    def to_json(self) -> dict:
        return {"format": FORMAT,
                "code": self.code,
                "m_v": self.m_v,
                "polarity": {"pos": asdict(self.pos), "neg": asdict(self.neg)},
                "conditions": self.conditions,
                "search": self.search}

    @classmethod
    def from_json(cls, data, source="trim record") -> "TrimRecord":
        try:
            if data.get("format") != FORMAT:
                raise RecordError(source, f"not a {FORMAT} record")
            pol = {}
            for s in ("pos", "neg"):
                p = data["polarity"][s]
                pol[s] = Polarity(float(p["n"]), float(p["nvt_v"]), float(p["is_a"]))
                if not (pol[s].nvt_v > 0 and pol[s].is_a > 0 and math.isfinite(pol[s].nvt_v)
                        and math.isfinite(pol[s].is_a)):
                    raise RecordError(source, f"polarity {s}: n VT and Is must be positive")
            return cls(int(data["code"]), float(data["m_v"]), pol["pos"], pol["neg"],
                       dict(data.get("conditions", {})), list(data.get("search", [])))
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
