"""The referenced readout: the trim's c_s, the decode with the references, the record's version."""
import json
import math

import pytest
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

from gralp import references
from gralp.fit import FitError, fit_reference
from gralp.readout import ReadoutError, current_referenced
from gralp.record import RecordError, load_record, write_record
from gralp.tester import References
from gralp.trim import trim
from synthetic import ModelTester

N = {+1: 1.0, -1: 1.03}


def vt(temp_c):
    return Boltzmann * (temp_c + zero_Celsius) / elementary_charge


def die(temp_c, delta=None, d=0.4e-3):
    """A macro whose element and copies follow n VT ln(I / Is) with Is growing 12 % a degree,
    at temp_c: (reading of a current, references). delta: ratio errors of the copies' currents;
    d: the reading's constant e - dcm, V."""
    delta = delta or {+1: 0.0, -1: 0.0}
    is_a = {+1: 1e-16 * 1.12 ** (temp_c - 27), -1: 3e-16 * 1.12 ** (temp_c - 27)}
    nvt = {s: N[s] * vt(temp_c) for s in (+1, -1)}

    def reading(i):
        s = 1 if i > 0 else -1
        return 2 * s * (nvt[s] * math.log(abs(i) / is_a[s]) + d)

    v = {}
    for s, name in ((+1, "pos"), (-1, "neg")):
        iref = references.iref() * (1 + delta[s])
        v[s] = (nvt[s] * math.log(iref * references.M[name] / is_a[s]),
                nvt[s] * math.log(references.K))
    return reading, References(v[+1][0], v[+1][1], v[-1][0], v[-1][1])


def record_at(temp_c=27.0, delta=None, d=0.4e-3, tmp_path=None):
    """A trim with the references at temp_c on the synthetic tester, as the product trims."""
    reading, refs = die(temp_c, delta, d)
    fits = {}
    for name, sign in (("pos", 1), ("neg", -1)):
        pts = [(sign * i, reading(sign * i), refs) for i in (100e-12, 10e-9)]
        fits[name] = fit_reference(name, pts)
    return fits


class Record:
    def __init__(self, ref):
        self.ref = ref


def test_c_is_the_readings_constant_and_the_decode_is_exact():
    d = 0.4e-3
    ref = record_at(d=d)
    assert ref["pos"].c_v == pytest.approx(d, abs=1e-12)
    assert ref["neg"].c_v == pytest.approx(d, abs=1e-12)
    assert ref["pos"].ln_m == pytest.approx(math.log(1 / 2))
    assert ref["neg"].ln_m == pytest.approx(math.log(1 / 20))
    reading, refs = die(27.0, d=d)
    for i in (10e-12, -10e-12, 3e-10, -3e-10, 100e-9, -100e-9):
        assert current_referenced(reading(i), refs, Record(ref)) == pytest.approx(i, rel=1e-9)


@pytest.mark.parametrize("temp_c", [0.0, 37.0, 70.0])
def test_is_cancels_over_temperature(temp_c):
    """Is moves 1000 times between 0 and 70 C: the references read at temp_c cancel it."""
    ref = record_at(27.0)
    reading, refs = die(temp_c)
    for i in (10e-12, -10e-12, 100e-9, -100e-9):
        assert current_referenced(reading(i), refs, Record(ref)) == pytest.approx(i, rel=1e-9)


def test_a_ratio_error_returns_as_ln_ratio_times_t27_over_t_less_1():
    """A copy current off by delta is trimmed out at 27 C and returns at 70 C as
    ln(1 + delta) (T27 / T - 1) of ln I (the plan's 12 % of it)."""
    delta = {+1: 0.025, -1: -0.025}
    ref = record_at(27.0, delta)
    reading, refs = die(27.0, delta)
    assert current_referenced(reading(1e-9), refs, Record(ref)) == pytest.approx(1e-9, rel=1e-9)
    reading, refs = die(70.0, delta)
    t27, t70 = 27 + zero_Celsius, 70 + zero_Celsius
    for i, s in ((1e-9, +1), (-1e-9, -1)):
        got = math.log(current_referenced(reading(i), refs, Record(ref)) / i)
        want = math.log(1 + delta[s]) * (t27 / t70 - 1)
        assert got == pytest.approx(want, rel=1e-6)
        assert abs(want) > 2e-3   # the case is not a trivial zero


def test_unequal_references_each_polarity_its_own_in_both_orders():
    """V_P and V_N differ: a positive reading decodes with V_P, dV_P only, a negative one with
    V_N, dV_N only; moving one polarity's V_s by 1 mV moves that polarity's decode alone, by
    exp(-ln K 1 mV / dV_s), in either order; the two pairs swapped are refused."""
    ref = record_at(27.0)
    reading, refs = die(27.0)
    assert refs.v_p != pytest.approx(refs.v_n, rel=0.05)
    moved_p = References(refs.v_p + 1e-3, refs.dv_p, refs.v_n, refs.dv_n)
    moved_n = References(refs.v_p, refs.dv_p, refs.v_n + 1e-3, refs.dv_n)
    for first, second in ((moved_p, moved_n), (moved_n, moved_p)):
        for moved in (first, second):
            for i in (1e-9, -1e-9):
                s = 1 if i > 0 else -1
                got = current_referenced(reading(i), moved, Record(ref))
                mine = (moved is moved_p) == (s > 0)
                dv = refs.of(s)[1]
                want = i * math.exp(-math.log(references.K) * 1e-3 / dv) if mine else i
                assert got == pytest.approx(want, rel=1e-9)
    swapped = References(refs.v_n, refs.dv_n, refs.v_p, refs.dv_p)
    with pytest.raises(ReadoutError, match="swapped"):
        current_referenced(reading(1e-9), swapped, Record(ref))


def test_a_wrong_ln_m_is_seen_as_its_ratio():
    """ln M of the other polarity in the record: the decode is off by M_n / M_p = 1/10."""
    ref = record_at(27.0)
    reading, refs = die(27.0)
    bad = dict(ref)
    bad["pos"] = type(ref["pos"])(**{**ref["pos"].__dict__, "ln_m": ref["neg"].ln_m})
    got = current_referenced(reading(1e-9), refs, Record(bad))
    assert got / 1e-9 == pytest.approx(0.1, rel=1e-9)


def test_decode_refuses_missing_references():
    ref = record_at(27.0)
    reading, refs = die(27.0)
    with pytest.raises(ReadoutError, match="no references were read"):
        current_referenced(reading(1e-9), None, Record(ref))
    with pytest.raises(ReadoutError, match="holds no references"):
        current_referenced(reading(1e-9), refs, Record(None))
    with pytest.raises(ReadoutError, match="not all positive"):
        current_referenced(reading(1e-9), References(-0.7, 0.1, 0.5, 0.1), Record(ref))


def test_fit_refuses_a_point_without_references():
    reading, refs = die(27.0)
    with pytest.raises(FitError, match="read no references"):
        fit_reference("pos", [(1e-10, reading(1e-10), refs), (1e-8, reading(1e-8), None)])
    with pytest.raises(FitError, match="wrong sign"):
        fit_reference("neg", [(1e-10, reading(1e-10), refs), (1e-8, reading(1e-8), refs)])
    with pytest.raises(FitError, match="two fit points"):
        fit_reference("pos", [(1e-10, reading(1e-10), refs)])
    with pytest.raises(FitError, match="one current"):
        fit_reference("pos", [(1e-10, reading(1e-10), refs), (1e-10, reading(1e-10), refs)])


def test_trim_with_references_round_trips(tmp_path):
    t = ModelTester(refs=True, dcm=0.1e-3)
    record = trim(t, 27.0, 3.3)
    assert record.ref is not None
    e = t.e_code(record.code)
    # the synthetic's reading is 2 (vlog + e - dcm): |R| / 2 holds +(e - dcm) for I > 0 and
    # -(e - dcm) for I < 0
    assert record.ref["pos"].c_v == pytest.approx(e - t.dcm, abs=1e-9)
    assert record.ref["neg"].c_v == pytest.approx(-(e - t.dcm), abs=1e-9)
    assert e - t.dcm == pytest.approx(-6e-5, abs=1e-12)
    path = write_record(record, tmp_path / "trim.json")
    assert load_record(path) == record
    data = json.loads(path.read_text())
    assert data["format"] == "gralp-trim-2"
    assert set(data["reference"]["pos"]) == {"k", "ln_m", "iref_a", "c_v", "v_v", "dv_v", "d_v"}


def test_trim_without_references_writes_none(tmp_path):
    record = trim(ModelTester(), 27.0, 3.3)
    assert record.ref is None
    assert load_record(write_record(record, tmp_path / "trim.json")).ref is None


@pytest.mark.parametrize("change, fault", [
    (lambda d: d["reference"].pop("neg"), "malformed"),
    (lambda d: d["reference"]["pos"].update(dv_v="x"), "malformed"),
    (lambda d: d["reference"]["pos"].update(dv_v=-0.1), "reference pos"),
    (lambda d: d.pop("reference"), "malformed"),
    (lambda d: d["reference"].update(pos=d["reference"]["neg"], neg=d["reference"]["pos"]),
     "ln M"),                                        # the two polarities' blocks swapped
    (lambda d: d["reference"]["pos"].update(k=1.0001), "K 1.0001"),
    (lambda d: d["reference"]["neg"].update(ln_m=50.0), "ln M"),
    (lambda d: d["reference"]["pos"].update(iref_a=2e-6), "Iref"),
    (lambda d: d["reference"]["pos"].update(c_v=7.0), "out of size"),
    (lambda d: d["reference"]["neg"].update(d_v=0.02), "out of size"),
])
def test_garbled_reference_field_is_refused(tmp_path, change, fault):
    """A garbled field, designed numbers that are not the macro's, or constants out of size:
    refused with the reason."""
    record = trim(ModelTester(refs=True), 27.0, 3.3)
    path = write_record(record, tmp_path / "trim.json")
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(RecordError, match=fault):
        load_record(path)


def die_with_pair_offset(temp_c, offset, d=0.4e-3):
    """die(), with the scale pair's offset (volts, the same at every temperature) on dV_s."""
    reading, refs = die(temp_c, d=d)
    return reading, References(refs.v_p, refs.dv_p + offset[+1], refs.v_n, refs.dv_n + offset[-1])


def test_the_scale_pair_offset_is_trimmed():
    """A pair offset of 0.8 mV (the plan's 0.9 % of dV_s) on dV_p and -0.8 mV on dV_n: the trim
    finds it as d_s, and the decode is exact at 27 C and at 0 and 70 C (the offset is constant
    in volts). With d_s left out, the same reading is ~4 % off at 10 pA."""
    offset = {+1: 0.8e-3, -1: -0.8e-3}
    reading, refs = die_with_pair_offset(27.0, offset)
    ref = {name: fit_reference(name, [(s * i, reading(s * i), refs) for i in (100e-12, 10e-9)])
           for name, s in (("pos", 1), ("neg", -1))}
    assert ref["pos"].d_v == pytest.approx(0.8e-3, abs=1e-12)
    assert ref["neg"].d_v == pytest.approx(-0.8e-3, abs=1e-12)
    assert ref["pos"].c_v == pytest.approx(0.4e-3, abs=1e-12)
    for temp_c in (27.0, 0.0, 70.0):
        reading, refs = die_with_pair_offset(temp_c, offset)
        for i in (10e-12, -10e-12, 100e-9, -100e-9):
            assert current_referenced(reading(i), refs, Record(ref)) == pytest.approx(i, rel=1e-9)
    reading, refs = die_with_pair_offset(27.0, offset)
    no_d = {k: type(r)(**{**r.__dict__, "d_v": 0.0}) for k, r in ref.items()}
    assert abs(current_referenced(reading(10e-12), refs, Record(no_d)) / 10e-12 - 1) > 0.03


@pytest.mark.parametrize("reading_v, refs_scale, fault", [
    (math.nan, 1.0, "not a number"),
    (3.3, 1.0, "beyond the law's range"),
    (None, 1000.0, "over a die's 0-70 C"),      # the references in mV, not V
])
def test_decode_refuses_garbage(reading_v, refs_scale, fault):
    ref = record_at(27.0)
    reading, refs = die(27.0)
    r = reading(1e-9) if reading_v is None else reading_v
    refs = References(*(x * refs_scale for x in (refs.v_p, refs.dv_p, refs.v_n, refs.dv_n)))
    with pytest.raises(ReadoutError, match=fault):
        current_referenced(r, refs, Record(ref))
