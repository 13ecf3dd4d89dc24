"""The trim record: JSON round trip, and an atomic write that leaves nothing on failure."""
import json
import math

import pytest

from gralp.record import (Polarity, RecordError, TrimRecord, load_record, write_atomic,
                          write_record)


def record(m_v=1e-5):
    return TrimRecord(code=39, m_v=m_v, pos=Polarity(1.47, 0.038, 1e-16),
                      neg=Polarity(1.31, 0.034, 3e-16),
                      conditions={"temp_c": 27.0, "vdd_v": 3.3},
                      search=[{"code": 0, "m_v": 5e-3, "e_v": [5e-3, 5e-3]}])


def test_round_trip(tmp_path):
    path = write_record(record(), tmp_path / "trim.json")
    back = load_record(path)
    assert back == record()
    data = json.loads(path.read_text())
    assert data["polarity"]["neg"] == {"n": 1.31, "nvt_v": 0.034, "is_a": 3e-16}
    assert list(tmp_path.iterdir()) == [path]


def test_failed_write_leaves_no_record(tmp_path):
    with pytest.raises(ValueError):
        write_record(record(m_v=math.nan), tmp_path / "trim.json")
    assert list(tmp_path.iterdir()) == []


def test_failed_write_keeps_the_old_file(tmp_path):
    path = tmp_path / "trim.json"
    path.write_text("old")

    with pytest.raises(TypeError):
        write_atomic(path, 12345)   # not text: the write fails after the temporary opened
    assert path.read_text() == "old"
    assert [p.name for p in tmp_path.iterdir()] == ["trim.json"]


@pytest.mark.parametrize("text, fault", [
    ("{", "not valid JSON"),
    ('{"format": "other"}', "not a gralp-trim-2 record"),
    ('{"format": "gralp-trim-2", "code": 3}', "malformed"),
    ('{"format": "gralp-trim-1", "code": 3}', "older than gralp-trim-2: it holds no references"),
])
def test_bad_record_is_a_clear_error(tmp_path, text, fault):
    path = tmp_path / "trim.json"
    path.write_text(text)
    with pytest.raises(RecordError, match=fault) as info:
        load_record(path)
    assert str(path) in str(info.value)


def test_missing_record(tmp_path):
    with pytest.raises(RecordError, match="no such trim record"):
        load_record(tmp_path / "trim.json")
