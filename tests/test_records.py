"""The step-protocol records on cases with known answers: the cell, the element's dynamic, the
noise draws, the fit on the model and the command line."""
import json
import math
from dataclasses import asdict

import numpy as np
import pytest

from gralp import records as R
from gralp.model import NoiseParams, Params, current_noise_psd, input_noise, thermal_voltage

P = Params(temp_c=27.0, n_pos=1.0, is_pos=5e-16, n_neg=1.03, is_neg=1.2e-15, e_v=-0.2e-3,
           leak_a=-50e-15)
VT = thermal_voltage(27.0)
GRID = tuple(float(x) for x in np.geomspace(0.9, 5e3, 60))


def amp(en=60e-9, vcm=400e-9, c_in=6.5e-12, c_f=1.3e-12) -> NoiseParams:
    """The amplifier with flat e_n and v_cm, as tables."""
    return NoiseParams(c_in=c_in, c_f=c_f, freq=GRID, en=(en,) * len(GRID),
                       vcm=(vcm,) * len(GRID))


def test_cell_model_2_steady_current_and_time_constant():
    # +30 mV across 5 MOhm + 120 MOhm: 240 pA; tau = (5 || 120 MOhm) x 228 pF = 1.0944 ms
    assert R.CELL2.steady(0.03) == pytest.approx(240e-12, rel=1e-12)
    assert R.CELL2.tau == pytest.approx(1.0944e-3, rel=1e-4)
    pr = R.Protocol(steps_v=(0.03,), hold_s=0.02, fs_hz=10e3)
    i = R.cell_current(pr, 0.0)
    # at rest at -70 mV the membrane holds -67.2 mV, so the step's first current is
    # (30 + 67.2) mV / 5 MOhm, decaying with tau to 240 pA
    i0 = (0.03 + 0.07 * 120 / 125) / 5e6
    t = np.arange(1, 201) / 10e3
    assert i[:200] == pytest.approx(240e-12 + (i0 - 240e-12) * np.exp(-t / 1.0944e-3),
                                    rel=1e-3)
    assert i[199] == pytest.approx(240e-12, rel=1e-6)
    assert i[-1] == pytest.approx(-560e-12, rel=1e-6)     # back at -70 mV


def test_element_static_and_dead_zone_time_constant():
    # 1 nA from 0 V: it charges Cf at I / Cf through the dead zone (77 mV in 100 us), then
    # sits at its law's voltage
    v = R.element_record(np.full(2000, 1e-9), 1e-6, P, 1.3e-12, 0.0)
    assert v[99] == pytest.approx(1e-9 * 100e-6 / 1.3e-12, rel=1e-3)
    assert v[-1] == pytest.approx(R.static_voltage(1e-9, P), abs=1e-6)
    # from 10 pA to 20 pA: small steps relax with tau = Cf n VT / I at 20 pA (4.2 ms here, and
    # not at 10 pA's 8.4 ms); read at one tau, where 1 - 1/e of the voltage step is made
    cf, i1, i2 = 1.3e-12, 10e-12, 20e-12
    v1, v2 = R.static_voltage(i1, P), R.static_voltage(i2, P)
    tau = cf * P.n_pos * VT / i2
    h = tau / 2000
    v = R.element_record(np.full(2000, i2), h, P, cf, v1)
    # the log law's relaxation is not exponential for a step of 2: z = I_el / I2 follows the
    # logistic dz/dt = z (1 - z) / tau from 1/2, so z(tau) = e / (1 + e) and V - V1 = n VT x
    x_tau = math.log(2 * math.e / (1 + math.e))
    assert (v[-1] - v1) == pytest.approx(P.n_pos * VT * x_tau, rel=0.01)
    assert (v[-1] - v1) / (v2 - v1) == pytest.approx(x_tau / math.log(2), rel=0.01)
    # in the dead zone the element is open: a pA charges Cf at I / Cf
    v = R.element_record(np.full(10, 1e-12), 1e-4, P, cf, 0.0)
    assert v[0] == pytest.approx(1e-12 * 1e-4 / cf, rel=1e-3)


def test_element_small_signal_time_constant():
    # a 1 % step about 100 pA relaxes as exp(-t / tau), tau = Cf n VT / I = 337 us
    cf, i = 1.3e-12, 100e-12
    tau = cf * P.n_pos * VT / i
    v1 = R.static_voltage(i, P)
    dv = R.static_voltage(1.01 * i, P) - v1
    h = tau / 500
    v = R.element_record(np.full(1000, 1.01 * i), h, P, cf, v1)
    assert (v[499] - v1) / dv == pytest.approx(1 - math.exp(-1), rel=0.01)
    assert (v[999] - v1) / dv == pytest.approx(1 - math.exp(-2), rel=0.01)


def test_noise_psd_is_the_models_on_a_resistive_cell():
    f = np.geomspace(1, 5e3, 50)
    cell = R.Cell(r_p=1e6, r_m=999e6, c_m=0.0)      # 1 GOhm, no capacitance
    for i in (100e-12, -2e-9):
        got = R.noise_psd(f, i, 1.02, 27.0, amp(), cell)
        assert got == pytest.approx(current_noise_psd(f, i, 1.02, 1e9, 27.0, amp()), rel=1e-9)


def test_noise_draw_matches_the_density_over_the_band():
    # a constant current of 100 pA on cell model 2; 20 s at 10 kHz, fixed seed
    noise = amp()
    n, fs = 200000, 10e3
    i_el = np.full(n, 100e-12)
    x = R.noise_record(np.random.default_rng(7), i_el, np.full(n, 1.0), 27.0, noise, fs)
    want = R.band_rms(100e-12, 1.0, 27.0, noise)
    assert x.std() == pytest.approx(want, rel=0.03)
    assert abs(x.mean()) < 0.01 * want
    # and in parts of the band: the periodogram against the density at 100 Hz - 1 kHz and
    # 2 - 5 kHz, where the cell's R_p and C_in weigh differently
    spec = np.abs(np.fft.rfft(x)) ** 2 * 2 / (fs * n)
    f = np.fft.rfftfreq(n, 1 / fs)
    for lo, hi in ((100, 1e3), (2e3, 4.99e3)):
        k = (f >= lo) & (f < hi)
        assert spec[k].mean() == pytest.approx(
            R.noise_psd(f[k], 100e-12, 1.0, 27.0, noise).mean(), rel=0.03)


def test_noise_of_a_resistive_cell_is_the_models_integral():
    cell = R.Cell(r_p=1e6, r_m=999e6, c_m=0.0)
    noise = amp()
    want = input_noise(100e-12, 1.0, 1e9, 27.0, noise, 1.0, 5e3)
    assert R.band_rms(100e-12, 1.0, 27.0, noise, cell) == pytest.approx(want, rel=1e-3)
    n = 100000
    x = R.noise_record(np.random.default_rng(3), np.full(n, 100e-12), np.full(n, 1.0), 27.0,
                       noise, 10e3, cell)
    assert x.std() == pytest.approx(want, rel=0.03)


def test_fit_on_the_model_decodes_its_own_outp():
    trim = R.model_trim(P)
    # the fit's n is the law's within the "- 1" terms, and e goes into Is
    assert trim.pos.n == pytest.approx(1.0, rel=1e-3)
    assert trim.neg.n == pytest.approx(1.03, rel=1e-3)
    assert trim.pos.is_a == pytest.approx(5e-16 * math.exp(2 * P.e_v / (2 * VT)), rel=0.01)
    # a steady +-1 nA read back within 0.1 %, of its sign
    from gralp.readout import current
    for i in (1e-9, -1e-9):
        r = 2 * (P.e_v + R.static_voltage(i - P.leak_a, P))
        assert current(r, trim) == pytest.approx(i, rel=1e-3)


def test_short_record_reads_the_steady_currents_and_a_kink():
    noise = amp()
    pr = R.Protocol(steps_v=(-0.04, 0.05), hold_s=0.3, fs_hz=10e3, settled_s=0.1)
    rec = R.simulate(P, noise, np.random.default_rng(1), pr)
    rows = R.holds(rec, P, noise)
    assert [r.kind for r in rows] == ["step", "return", "step", "return"]
    want = [R.CELL2.steady(v + P.e_v) for v in (-0.04, -0.07, 0.05, -0.07)]
    for r, w in zip(rows, want):
        assert r.i_true_a == pytest.approx(w, rel=1e-6)
        assert r.i_dec_a == pytest.approx(w, rel=0.01)        # a sign or factor 2 fails
        assert 0.2 * r.irn_a < r.rms_a < 1.2 * r.irn_a
    # -40 mV: the current jumps to +6 nA and falls through zero; +50 mV: it stays positive;
    # back from +50 mV it changes sign again; back from -40 mV it never does
    assert [r.sign_change for r in rows] == [True, False, True, True]
    # the cell alone reaches 5 % of -320 pA in tau ln(|I0 - If| / (0.05 |If|))
    i0 = (-0.04 + 0.07 * 120 / 125) / 5e6 - 0.2e-3 * 5 / 125 / 5e6
    t95 = R.CELL2.tau * math.log(abs(i0 - want[0]) / (0.05 * abs(want[0])))
    assert rows[0].t95_true_s == pytest.approx(t95, abs=2e-4)
    assert 0 < rows[0].kink_s < 5e-3


def test_settling_time_interpolates_the_last_exit():
    x = np.array([0.0, 0.5, 0.9, 0.97, 1.0, 1.0])
    assert R.settling_time(x, 1.0, 1.0) == pytest.approx(3 + 0.05 / 0.07, rel=1e-9)
    assert R.settling_time(np.ones(4), 1.0, 1.0) == 0.0


def write_params(path, p=P, noise=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    noise = noise or amp()
    path.write_text(json.dumps({"params": asdict(p), "noise": asdict(noise)}))
    return path


@pytest.mark.parametrize("text, fault", [
    (None, "no such model parameter file"),
    ("{not json", "not valid JSON"),
    ('{"params": {}}', "not a model parameter file"),
    ('{"params": {"temp_c": 27}, "noise": {}}', "parameter n_pos is missing"),
])
def test_missing_or_garbled_params_fail_and_write_nothing(tmp_path, capsys, text, fault):
    good = write_params(tmp_path / "tt" / "model_params.json")
    bad = tmp_path / "ss" / "model_params.json"
    if text is not None:
        bad.parent.mkdir()
        bad.write_text(text)
    out = tmp_path / "out"
    assert R.main([str(good), str(bad), "--out", str(out), "--seed", "1"]) == 1
    err = capsys.readouterr().err
    assert fault in err and str(bad) in err
    assert not out.exists() or not any(out.iterdir())


def test_load_reads_a_model_bench_file(tmp_path):
    p, noise = R.load(write_params(tmp_path / "tt" / "model_params.json"))
    assert p == P and noise.c_f == 1.3e-12
    assert R.corner_name(tmp_path / "tt" / "model_params.json") == "tt"
