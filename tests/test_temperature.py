"""The temperature record's interpolation, reading error and reading of runs, on known answers."""
import json
import math

import pytest

from gralp.model import Params, thermal_voltage
from gralp.temperature import (TemperatureError, interpolate, load, main, reading_error,
                               trim_laws)


def params(t, n=1.0, i_s=1e-15, e=0.0, leak=0.0):
    return Params(temp_c=t, n_pos=n, is_pos=i_s, n_neg=n * 1.03, is_neg=i_s * 2, e_v=e,
                  leak_a=leak)


def test_interpolation_known_answers():
    nodes = {0.0: params(0.0, n=1.00, i_s=1e-16, e=1e-3, leak=-10e-15),
             27.0: params(27.0, n=1.02, i_s=1e-15, e=0.0, leak=-40e-15),
             70.0: params(70.0, n=1.06, i_s=1e-13, e=-2e-3, leak=+300e-15)}
    p = interpolate(nodes, 13.5)
    assert p.n_pos == pytest.approx(1.01, rel=1e-12)            # linear
    assert p.e_v == pytest.approx(0.5e-3, rel=1e-12)
    assert p.leak_a == pytest.approx(-25e-15, rel=1e-12)        # linear
    # ln Is linear in 1/T: tenfold from 273.15 K to 300.15 K, so at 286.65 K the exponent is
    # (1/286.65 - 1/273.15) / (1/300.15 - 1/273.15) = 0.52355 of a decade, not half of one
    w = (1 / 286.65 - 1 / 273.15) / (1 / 300.15 - 1 / 273.15)
    assert w == pytest.approx(0.52355, abs=1e-5)
    assert p.is_pos == pytest.approx(1e-16 * 10 ** w, rel=1e-9)
    assert p.is_neg == pytest.approx(2e-16 * 10 ** w, rel=1e-9)
    q = interpolate(nodes, 48.5)
    w = (1 / 321.65 - 1 / 300.15) / (1 / 343.15 - 1 / 300.15)  # of two decades
    assert q.is_pos == pytest.approx(1e-15 * 100 ** w, rel=1e-9)
    assert q.is_pos > 1e-14                                     # past the half-way decade
    assert q.leak_a == pytest.approx((-40e-15 + 300e-15) / 2, rel=1e-12)
    assert interpolate(nodes, 70.0).n_neg == pytest.approx(1.06 * 1.03, rel=1e-12)
    assert interpolate(nodes, 70.0).is_pos == pytest.approx(1e-13, rel=1e-12)
    with pytest.raises(TemperatureError, match="outside"):
        interpolate(nodes, 75.0)


def test_reading_error_after_trim_known_answer():
    # the same law at 57 C as at 27 C: R = 2 n VT57 ln(I / Is) decodes with the 27 C n VT as
    # Is (I / Is)^(VT57 / VT27), so the error at each current is known; the leakage-free law's
    # "- 1" terms are far below the currents here
    p27, p57 = params(27.0), params(57.0)
    laws = trim_laws(p27)
    assert laws.pos.n == pytest.approx(1.0, rel=1e-5)
    err, at = reading_error(p57, laws)
    k = thermal_voltage(57.0) / thermal_voltage(27.0)
    expect = {i: (abs(i) / (1e-15 if i > 0 else 2e-15)) ** (k - 1) - 1 for i in (1e-7, -1e-7)}
    assert err == pytest.approx(max(expect.values()), rel=1e-4)
    assert at == 1e-7               # the positive side's smaller Is gives the larger I / Is
    # at the trim's own temperature only the dead zone's "- 1" terms remain
    assert abs(reading_error(p27, laws)[0]) < 1e-3


def test_reading_error_picks_the_worst_in_both_orders():
    laws = trim_laws(params(27.0))
    e_pos = reading_error(params(27.0, e=+2e-3), laws)
    e_neg = reading_error(params(27.0, e=-2e-3), laws)
    # an offset moves one sign's readings up and the other's down: each order finds its worst
    assert e_pos[0] > 0 and e_neg[0] > 0
    assert e_pos[1] < 0 < e_neg[1] or e_neg[1] < 0 < e_pos[1]


def _write(folder, p):
    folder.mkdir(parents=True)
    noise = {"c_in": 7e-12, "c_f": 1e-12, "freq": [1, 10], "en": [1e-6, 1e-7],
             "vcm": [1e-6, 1e-7]}
    body = {"params": p.__dict__, "noise": noise}
    (folder / "model_params.json").write_text(json.dumps(body))


def test_missing_or_garbled_runs_fail_and_write_nothing(tmp_path):
    run = tmp_path / "spec"
    _write(run / "model" / "tt_0c", params(0.0))
    assert load(run, "tt", 0.0).temp_c == 0.0
    with pytest.raises(TemperatureError, match="no such model parameter file"):
        load(run, "tt", 27.0)
    _write(run / "model" / "tt_27c", params(0.0))
    with pytest.raises(TemperatureError, match="not 27.0 C"):
        load(run, "tt", 27.0)
    (run / "model" / "tt_27c" / "model_params.json").write_text('{"params": {"temp_c": 27}')
    with pytest.raises(TemperatureError, match="not valid JSON"):
        load(run, "tt", 27.0)
    out = tmp_path / "temperature.md"
    assert main([str(run), "--out", str(out)]) == 1
    assert not out.exists()
