"""The readout inverts the log law in both signs, element by element."""
import numpy as np
import pytest

from gralp.readout import current
from gralp.record import Polarity, TrimRecord
from gralp.function import function
from synthetic import ModelTester

RECORD = TrimRecord(code=32, m_v=0.0, pos=Polarity(1.47, 0.038, 1e-16),
                    neg=Polarity(1.31, 0.034, 3e-16))


def synthetic_reading(i):
    s = np.sign(i)
    nvt = np.where(s > 0, 0.038, 0.034)
    is_a = np.where(s > 0, 1e-16, 3e-16)
    return s * 2 * nvt * np.log(np.abs(i) / is_a)


def test_inverts_both_signs():
    i = np.array([1e-11, 3.3e-10, 1e-7, -1e-11, -4.7e-9, -1e-7])
    assert np.allclose(current(synthetic_reading(i), RECORD), i, rtol=1e-12, atol=0)


def test_scalar_and_shape():
    assert current(synthetic_reading(2e-9), RECORD) == pytest.approx(2e-9, rel=1e-12)
    assert current(synthetic_reading(-2e-9), RECORD) == pytest.approx(-2e-9, rel=1e-12)
    i = np.array([[1e-9, -1e-9], [1e-10, -1e-8]])
    assert current(synthetic_reading(i), RECORD).shape == (2, 2)
    assert current(0.0, RECORD) == 0.0


def test_polarity_is_the_sign_of_the_reading():
    # the same |R| gives different |I| per polarity, by its own law
    r = 1.0
    assert current(r, RECORD) == pytest.approx(1e-16 * np.exp(r / 0.076), rel=1e-12)
    assert current(-r, RECORD) == pytest.approx(-3e-16 * np.exp(r / 0.068), rel=1e-12)


def test_trimmed_readings_decode_to_the_true_current():
    # the model follows the law with offsets e and dcm: after the fit the readout is exact
    model = ModelTester(e0=1.3e-3, dcm=0.03, gain=1.02)
    f = function(model, 27.0, 3.3)
    assert len(f.points) == 102
    assert np.max(np.abs(f.err_pct)) < 1e-6
    assert np.all(np.sign(f.i_read) == np.sign([p.iin for p in f.points]))
