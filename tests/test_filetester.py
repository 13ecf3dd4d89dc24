"""Replay of a tester record: a good record trims as the tester would; a missing or garbled one
fails with the file and the fault, and no trim record is written."""
import csv
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from gralp.fit import fit_points
from gralp.tester import COLUMNS, FileTester, Point, TesterError
from gralp.trim import SEARCH_VCLAMPS, produce, trim
from synthetic import ModelTester

ROOT = Path(__file__).resolve().parent.parent


def sweep_points():
    """Every point the procedure may ask: both search points and the fit points of each code."""
    return [Point(v, c, 1) for c in range(64) for v in SEARCH_VCLAMPS] + \
        [p for c in range(64) for p in fit_points(c)]


def sweep_rows(model):
    pts = sweep_points()
    return [{"vclamp": p.vclamp, "code": p.code, "cell": p.cell, "iin": p.iin, "e": r.e,
             "reading": r.reading, "i_true": r.i_true} for p, r in zip(pts, model.measure(pts))]


def write_csv(path, rows, columns=COLUMNS):
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(columns), extrasaction="ignore")
        w.writeheader()
        for row in rows:
            w.writerow({k: repr(v) if isinstance(v, float) else v for k, v in row.items()})
    return path


@pytest.fixture
def model():
    return ModelTester(e0=1.3e-3, dcm=0.02, gain=1.01)


@pytest.mark.parametrize("fmt", ["csv", "json"])
def test_replay_trims_as_the_tester(tmp_path, model, fmt):
    rows = sweep_rows(model)
    path = tmp_path / f"record.{fmt}"
    if fmt == "csv":
        write_csv(path, rows)
    else:
        path.write_text(json.dumps({"points": rows}))
    out = tmp_path / "out"
    out.mkdir()
    rec = produce(FileTester(path), 27.0, 3.3, out)
    direct = trim(ModelTester(e0=1.3e-3, dcm=0.02, gain=1.01), 27.0, 3.3)
    assert rec.code == direct.code == 39
    assert rec.pos == direct.pos and rec.neg == direct.neg
    assert (out / "trim.json").is_file()


def garble(tmp_path, model, fault):
    rows = sweep_rows(model)
    path = tmp_path / "record.csv"
    if fault == "missing file":
        return tmp_path / "absent.csv", "no such tester record file"
    if fault == "missing column":
        write_csv(path, rows, [c for c in COLUMNS if c != "reading"])
        return path, "missing column 'reading'"
    if fault == "non-number":
        rows[5]["e"] = "1.2e-4x"
        write_csv(path, rows)
        return path, "line 7, column 'e': '1.2e-4x' is not a number"
    if fault == "empty value":
        rows[100]["i_true"] = ""
        write_csv(path, rows)
        return path, "line 102, column 'i_true': '' is not a number"
    if fault == "missing point":
        # drop the -100 mV point of code 31, the first bisection step
        rows = [r for r in rows if not (r["code"] == 31 and r["cell"] == 1
                                        and r["vclamp"] == -0.1)]
        write_csv(path, rows)
        return path, "the record lacks the point Vclamp -100.0 mV, code 31, cell 1"
    raise AssertionError(fault)


FAULTS = ["missing file", "missing column", "non-number", "empty value", "missing point"]


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_record_fails_clearly_and_writes_no_record(tmp_path, model, fault):
    path, message = garble(tmp_path, model, fault)
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(TesterError) as info:
        produce(FileTester(path), 27.0, 3.3, out)
    assert info.value.source == str(path)
    assert message in info.value.fault
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("fault", ["non-number", "missing point"])
def test_bad_record_at_the_command_line(tmp_path, model, fault):
    path, message = garble(tmp_path, model, fault)
    out = tmp_path / "out"
    proc = subprocess.run([sys.executable, "-m", "gralp.trim", "--out", str(out), "--record",
                           str(path), "--temp", "27", "--vdd", "3.3"], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert message in proc.stderr and str(path) in proc.stderr
    assert not (out / "trim.json").exists()
    assert not (out / "trim_points.csv").exists()


def test_good_record_at_the_command_line(tmp_path, model):
    path = write_csv(tmp_path / "record.csv", sweep_rows(model))
    out = tmp_path / "out"
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, "-m", "gralp.trim", "--out", str(out), "--record",
                           str(path), "--temp", "27", "--vdd", "3.3"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    figures = dict(line.split(" = ") for line in proc.stdout.splitlines())
    assert figures["code"] == "39"
    assert float(figures["n_pos"]) == pytest.approx(0.038 / 0.0258651, rel=1e-4)
    assert float(figures["m_mv"]) == pytest.approx(0.04, rel=1e-6)
    data = json.loads((out / "trim.json").read_text())
    assert data["code"] == 39 and data["conditions"]["temp_c"] == 27.0
    # the points CSV replays through FileTester
    again = trim(FileTester(out / "trim_points.csv"), 27.0, 3.3)
    assert again.code == 39


def test_conflicting_duplicates_fail(tmp_path, model):
    rows = sweep_rows(model)
    rows.append(dict(rows[0], e=rows[0]["e"] + 1e-3))
    path = write_csv(tmp_path / "record.csv", rows)
    with pytest.raises(TesterError, match="2 different results"):
        FileTester(path).measure([Point(0.1, 0, 1)])


@pytest.mark.parametrize("text, fault", [
    ("", "empty file"),
    ("vclamp,code,cell,iin,e,reading,i_true\n0.1,1.5,1,0,0,0,0\n", "is not an integer"),
    ("vclamp,code,cell,iin,e,reading,i_true\n0.1,64,1,0,0,0,0\n", "outside 0..63"),
    ("vclamp,code,cell,iin,e,reading,i_true\n0.1,3,1,0,nan,0,0\n", "not a finite number"),
    ("vclamp,code,cell,iin,e,reading,i_true\n", "no points"),
])
def test_garbled_csv(tmp_path, text, fault):
    path = tmp_path / "record.csv"
    path.write_text(text)
    with pytest.raises(TesterError, match=fault):
        FileTester(path)


@pytest.mark.parametrize("text, fault", [
    ("[1, 2]", "expected a list of points"),
    ('{"points": [{"vclamp": 0.1}]}', "point 1: missing column 'code'"),
    ('{"points": [{"vclamp": 0.1, "code": 3, "cell": 1, "iin": 0, "e": "x", "reading": 0,'
     ' "i_true": 0}]}', "point 1, column 'e': 'x' is not a number"),
    ("{", "not valid JSON"),
])
def test_garbled_json(tmp_path, text, fault):
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(TesterError, match=fault):
        FileTester(path)


def test_unknown_format(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("x")
    with pytest.raises(TesterError, match="expected a .csv or .json"):
        FileTester(path)
