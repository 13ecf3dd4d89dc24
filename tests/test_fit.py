"""The two-point fit recovers n and Is per polarity; the trim record holds them."""
import math

import pytest

from gralp.fit import FitError, fit, fit_polarity, thermal_voltage
from gralp.trim import trim
from synthetic import IS, NVT, ModelTester, Scripted

K, Q = 1.380649e-23, 1.602176634e-19


def test_thermal_voltage():
    assert thermal_voltage(27.0) == pytest.approx(K * 300.15 / Q, rel=1e-12)


def expected_is(model, code, sign):
    """Is of the fit: the constant 2 (e - dcm) of the reading goes into Is."""
    e = model.e_code(code)
    return IS[sign] * math.exp(-sign * (e - model.dcm) / NVT[sign])


@pytest.mark.parametrize("dcm", [0.0, 0.05])
def test_recovers_n_and_is_per_polarity(dcm):
    model = ModelTester(e0=1.3e-3, dcm=dcm)
    fits = fit(model, 39, 27.0)
    vt = thermal_voltage(27.0)
    for name, sign in (("pos", +1), ("neg", -1)):
        law = fits[name].law
        assert law.nvt_v == pytest.approx(NVT[sign], rel=1e-9)
        assert law.n == pytest.approx(NVT[sign] / vt, rel=1e-9)
        assert law.is_a == pytest.approx(expected_is(model, 39, sign), rel=1e-9)
    # the two polarities differ, so a swap would show
    assert fits["pos"].law.n == pytest.approx(1.470, abs=1e-3)
    assert fits["neg"].law.n == pytest.approx(1.315, abs=1e-3)


def test_uses_the_applied_currents():
    # the tester applies 3 % more than nominal; the fit must use what it reports
    model = ModelTester(e0=0.0, gain=1.03)
    fits = fit(model, 32, 27.0)
    assert fits["pos"].law.is_a == pytest.approx(IS[+1], rel=1e-9)
    assert fits["neg"].law.is_a == pytest.approx(IS[-1], rel=1e-9)
    assert fits["pos"].i1 == pytest.approx(1.03e-10, rel=1e-6)
    assert fits["neg"].i2 == pytest.approx(-1.03e-8, rel=1e-6)


def test_swapped_reading_sign_fails():
    swapped = Scripted(ModelTester(), lambda p, r: type(r)(r.e, -r.reading, r.i_true))
    with pytest.raises(FitError, match="wrong sign"):
        fit(swapped, 32, 27.0)


def test_flat_reading_fails():
    with pytest.raises(FitError, match="do not grow"):
        fit_polarity(+1, 1e-10, 0.8, 1e-8, 0.8, thermal_voltage(27.0))


def test_fit_factor_two():
    # (|R2| - |R1|) / 2 / ln(100): 2 nVT ln(100) between the readings gives nVT
    vt = thermal_voltage(27.0)
    nvt = 0.04
    law = fit_polarity(-1, -1e-10, -0.7, -1e-8, -0.7 - 2 * nvt * math.log(100), vt)
    assert law.nvt_v == pytest.approx(nvt, rel=1e-12)
    assert law.is_a == pytest.approx(1e-10 * math.exp(-0.7 / (2 * nvt)), rel=1e-12)


def test_trim_record_contents():
    model = ModelTester(e0=1.3e-3, gain=1.01)
    rec = trim(model, 27.0, 3.3, {"corner": "tt"})
    assert rec.code == 39
    assert rec.m_v == pytest.approx(1.3e-3 - 0.18e-3 * 7, abs=1e-15)
    c = rec.conditions
    assert (c["temp_c"], c["vdd_v"], c["corner"]) == (27.0, 3.3, "tt")
    assert c["search"] == {"cell": 1, "vclamp_v": [0.1, -0.1]}
    assert c["fit"]["vclamp_v"] == 0.0 and c["fit"]["cell"] == 0
    assert c["fit"]["currents_a"]["pos"][1] == pytest.approx(1.01e-8, rel=1e-6)
    codes = [row["code"] for row in rec.search]
    assert len(codes) == len(set(codes)) and 39 in codes
    for row in rec.search:
        assert row["m_v"] == pytest.approx(model.m(row["code"]), abs=1e-15)
