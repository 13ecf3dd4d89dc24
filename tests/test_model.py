"""The model's equations and the model bench's reading of its runs, on cases with known answers."""
import math

import numpy as np
import pytest

from gralp.model import (ModelError, NoiseParams, Params, element_current, element_voltage,
                         fit_polarity, input_noise, noise_from, outp, params_from,
                         thermal_voltage)
from gralp.modelbench import read_columns, voltage_at, worst_error
from gralp.tester import TesterError

P = Params(temp_c=27.0, n_pos=1.04, is_pos=2e-16, n_neg=1.10, is_neg=5e-16, e_v=0.3e-3,
           leak_a=0.0)
VT = thermal_voltage(27.0)


def test_log_law_at_given_n_and_is():
    # far from the dead zone the other polarity's device adds its Is, so per polarity
    # V = n VT ln(1 + (|I| - Is_other) / Is), close to n VT ln(|I| / Is)
    for i in (1e-11, 1e-9, 1e-7):
        v = element_voltage(i, P)
        assert v == pytest.approx(1.04 * VT * math.log(1 + (i - 5e-16) / 2e-16), rel=1e-9)
        assert v == pytest.approx(1.04 * VT * math.log(i / 2e-16), rel=1e-4)
        assert element_voltage(-i, P) == pytest.approx(
            -1.10 * VT * math.log(1 + (i - 2e-16) / 5e-16), rel=1e-9)
    # the inverse holds everywhere, the dead zone too
    for v in (-0.3, -1e-3, 0.0, 2e-3, 0.4):
        assert element_voltage(element_current(v, P), P) == pytest.approx(v, abs=1e-9)


def test_dead_zone_conductance():
    g = 2e-16 / (1.04 * VT) + 5e-16 / (1.10 * VT)
    assert element_current(1e-6, P) == pytest.approx(g * 1e-6, rel=1e-4)


def test_outp_holds_offset_and_sign():
    assert outp(1e-9, P, 1.5) == pytest.approx(1.5 + 0.3e-3 + element_voltage(1e-9, P), abs=1e-12)
    assert outp(-1e-9, P, 1.5) < 1.5 < outp(1e-9, P, 1.5)


def test_leakage_shifts_small_currents_by_a_known_amount():
    leaky = Params(**{**P.__dict__, "leak_a": 1e-12})
    # 1 pA into pip: the element carries 9 pA of a 10 pA cell current
    shift = outp(10e-12, leaky, 1.5) - outp(10e-12, P, 1.5)
    assert shift == pytest.approx(1.04 * VT * math.log(0.9), rel=1e-4)
    # and almost nothing of 100 nA
    assert abs(outp(1e-7, leaky, 1.5) - outp(1e-7, P, 1.5)) < 1e-6


def test_fit_polarity_recovers_the_law():
    for s, n, i_s in ((+1, 1.04, 2e-16), (-1, 1.10, 5e-16)):
        i1, i2 = s * 100e-12, s * 10e-9
        v1, v2 = (s * n * VT * math.log(abs(i) / i_s) for i in (i1, i2))
        got_n, got_is = fit_polarity(i1, v1, i2, v2, VT)
        assert got_n == pytest.approx(n, rel=1e-9)
        assert got_is == pytest.approx(i_s, rel=1e-9)
    with pytest.raises(ModelError, match="no law"):
        fit_polarity(1e-10, -0.5, 1e-8, -0.6, VT)   # a swapped sign


BAND = (1.0, 5e3)
GRID = tuple(float(x) for x in np.geomspace(0.5, 1e4, 81))


def flat(c_in=0.0, c_f=0.0, en=0.0, vcm=0.0) -> NoiseParams:
    """White amplifier noise, as tables on GRID."""
    return NoiseParams(c_in=c_in, c_f=c_f, freq=GRID, en=(en,) * len(GRID),
                       vcm=(vcm,) * len(GRID))


def test_noise_of_a_known_shot_current_over_5_khz():
    # 2 q 100 pA over 5 kHz: 0.400 pA rms; the cell's resistance far away, no amplifier noise
    i = input_noise(100e-12, 1.0, 1e30, 27.0, flat(), *BAND)
    assert i == pytest.approx(math.sqrt(2 * 1.602176634e-19 * 100e-12 * (5e3 - 1)), rel=1e-6)
    assert i * 1e12 == pytest.approx(0.400, abs=0.001)
    # 1 GOhm at 27 C over 5 kHz: 0.288 pA rms, added in power
    both = input_noise(100e-12, 1.0, 1e9, 27.0, flat(), *BAND)
    assert both * 1e12 == pytest.approx(math.hypot(0.400, 0.288), abs=0.002)


def test_amplifier_noise_terms():
    # e_n across C rises as f^2: its integral is (2 pi C en)^2 f^3 / 3
    got = input_noise(0.0, 1.0, 1e30, 27.0, flat(c_in=5e-12, en=10e-9), 1e-9 + 1.0, 5e3)
    assert got == pytest.approx(2 * math.pi * 5e-12 * 10e-9 * math.sqrt((5e3 ** 3 - 1) / 3),
                                rel=1e-4)
    # v_cm reads as v_cm g, g = I / (n VT): 1 uV/rtHz at 100 pA, n = 1, over 5 kHz
    g = 100e-12 / VT
    shot = input_noise(100e-12, 1.0, 1e30, 27.0, flat(), *BAND)
    got = input_noise(100e-12, 1.0, 1e30, 27.0, flat(vcm=1e-6), *BAND)
    assert math.sqrt(got ** 2 - shot ** 2) == pytest.approx(1e-6 * g * math.sqrt(5e3 - 1),
                                                            rel=1e-4)
    # and through Cf, rising as f^2: (2 pi Cf v_cm)^2 f^3 / 3, with no current at all
    got = input_noise(0.0, 1.0, 1e30, 27.0, flat(c_f=1e-12, vcm=1e-6), *BAND)
    assert got == pytest.approx(2 * math.pi * 1e-12 * 1e-6 * math.sqrt((5e3 ** 3 - 1) / 3),
                                rel=1e-4)
    # a 1/f spectrum: 1 uV/rtHz at 1 Hz of e_n across g alone integrates to (e g)^2 ln(f2/f1)
    pink = NoiseParams(c_in=0.0, c_f=0.0, freq=GRID, en=tuple(1e-6 / math.sqrt(f) for f in GRID),
                       vcm=(0.0,) * len(GRID))
    got = input_noise(100e-12, 1.0, 1e30, 27.0, pink, *BAND)
    assert math.sqrt(got ** 2 - shot ** 2) == pytest.approx(1e-6 * g * math.sqrt(math.log(5e3)),
                                                            rel=2e-3)
    with pytest.raises(ModelError, match="0 < f1 < f2"):
        input_noise(100e-12, 1.0, 1e9, 27.0, pink, 5e3, 1.0)
    with pytest.raises(ModelError, match="outside the amplifier's spectra"):
        input_noise(100e-12, 1.0, 1e9, 27.0, pink, 0.1, 5e3)


def test_noise_parameters_missing_or_garbled():
    good = {"c_in": 7e-12, "c_f": 1e-12, "freq": [1, 10, 100], "en": [1e-6, 3e-7, 1e-7],
            "vcm": [2e-6, 1e-6, 5e-7]}
    assert noise_from(good).en == (1e-6, 3e-7, 1e-7)
    with pytest.raises(ModelError, match="vcm is missing"):
        noise_from({k: v for k, v in good.items() if k != "vcm"})
    with pytest.raises(ModelError, match="c_in is not a number"):
        noise_from({**good, "c_in": "7p"})
    with pytest.raises(ModelError, match="en is not two or more finite numbers"):
        noise_from({**good, "en": [1e-6, -3e-7, 1e-7]})
    with pytest.raises(ModelError, match="differ in length"):
        noise_from({**good, "en": [1e-6, 3e-7]})
    with pytest.raises(ModelError, match="not positive and rising"):
        noise_from({**good, "freq": [1, 100, 10]})


def test_missing_or_garbled_parameter_fails():
    good = {"temp_c": 27, "n_pos": 1.04, "is_pos": 2e-16, "n_neg": 1.1, "is_neg": 5e-16,
            "e_v": 3e-4, "leak_a": 0}
    assert params_from(good) == Params(27.0, 1.04, 2e-16, 1.1, 5e-16, 3e-4, 0.0)
    with pytest.raises(ModelError, match="is_neg is missing"):
        params_from({k: v for k, v in good.items() if k != "is_neg"})
    with pytest.raises(ModelError, match="n_pos is not a number"):
        params_from({**good, "n_pos": "1.0.4"})
    with pytest.raises(ModelError, match="must be positive"):
        params_from({**good, "is_pos": -2e-16})
    with pytest.raises(ModelError, match="not a finite number"):
        Params(27.0, float("nan"), 2e-16, 1.1, 5e-16, 3e-4, 0.0)


def test_voltage_at_by_log_interpolation():
    v = np.linspace(-0.85, 0.85, 1701)
    i = np.array([element_current(x, P) for x in v])
    for target in (1e-10, 1e-8, -1e-10, -1e-8):
        assert voltage_at(v, i, target) == pytest.approx(element_voltage(target, P), abs=2e-5)
    with pytest.raises(TesterError, match="outside"):
        voltage_at(v, i, 1.0)


def test_worst_error_in_both_orders():
    i = np.array([1e-11, 1e-9, -1e-9])
    model = np.array([outp(x, P, 1.5) for x in i])
    for k in range(3):
        out = model.copy()
        out[k] -= 2e-3
        out[(k + 1) % 3] += 1e-3
        err, at = worst_error(P, i, out, np.full(3, 1.5))
        assert (at, err) == (k, pytest.approx(2e-3, abs=1e-9))


def test_read_columns(tmp_path):
    f = tmp_path / "d.txt"
    f.write_text(" v-sweep vel iel\n 0 0.1 1e-9\n 1 0.2 2e-9\n")
    c = read_columns(f, ["vel", "iel"])
    assert list(c["iel"]) == [1e-9, 2e-9]
    with pytest.raises(TesterError, match="no column op"):
        read_columns(f, ["op"])
    f.write_text(" v-sweep vel iel\n 0 0.1 x\n 1 0.2 2e-9\n")
    with pytest.raises(TesterError, match="not numbers"):
        read_columns(f, ["vel"])
    with pytest.raises(TesterError, match="no data"):
        read_columns(tmp_path / "absent.txt", ["vel"])
