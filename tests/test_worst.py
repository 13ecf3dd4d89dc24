"""Wherever a worst is picked, unequal values give the right one whether it comes first or last."""
import dataclasses

import numpy as np
import pytest

from gralp.function import function, reading_points
from gralp.offset import e100n_points, offset, trimmed_points
from gralp.benchio import worst
from synthetic import ModelTester, Scripted

CODE = 39   # the code the model trims to


@pytest.mark.parametrize("values, expected", [
    ([-5.0, 1.0, 2.0], 0), ([1.0, 2.0, -5.0], 2), ([5.0, -1.0, 2.0], 0), ([1.0, -2.0, 5.0], 2)])
def test_worst_index(values, expected):
    assert worst(values) == expected


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0, float("nan")])


def set_e(values):
    """A change that gives the listed points their e, and 0.1 mV to every other point."""
    def change(p, r):
        return dataclasses.replace(r, e=values.get(p, 0.1e-3))
    return change


@pytest.mark.parametrize("first_is_worst", [True, False])
def test_offset_worst_e(first_is_worst):
    tp, ep = trimmed_points(CODE), e100n_points(CODE)
    big, small = -0.9e-3, 0.4e-3
    a, b = (big, small) if first_is_worst else (small, big)
    values = {tp[0]: a, tp[-1]: b, ep[0]: 3 * a, ep[-1]: 3 * b}
    model = ModelTester(e0=1.3e-3)
    o = offset(model, Scripted(model, set_e(values)))
    assert o.record.code == CODE
    assert o.cells_v == pytest.approx(0.9e-3)
    # the row's figure holds the +-100 nA points too, whose e is the larger here
    assert o.trimmed_v == pytest.approx(2.7e-3)
    assert o.trimmed_at == (ep[0] if first_is_worst else ep[-1])
    assert o.e100n_v == pytest.approx(2.7e-3)
    assert o.e100n_at == (ep[0] if first_is_worst else ep[-1])
    assert o.untrimmed_v == pytest.approx(0.1e-3)


def test_offset_untrimmed_figures():
    model = ModelTester(e0=1.3e-3, slope=0.004)
    o = offset(model, model)
    # at code 32: e(+-100 mV) = 1.3 mV +- 0.4 mV; the mean holds the offset, e(0) the same
    assert o.untrimmed_v == pytest.approx(1.3e-3, abs=1e-12)
    assert o.untrimmed0_v == pytest.approx(1.3e-3, abs=1e-12)
    assert o.trimmed_v == pytest.approx(abs(1.3e-3 - 7 * 0.18e-3) + 0.4e-3, abs=1e-12)


@pytest.mark.parametrize("first_is_worst", [True, False])
def test_function_worst_reading_error(first_is_worst):
    rp = reading_points(CODE)
    big, small = 4e-3, 1e-3   # V added to the reading
    a, b = (big, small) if first_is_worst else (small, big)
    shifts = {rp[0]: a, rp[-1]: b}

    def change(p, r):
        return dataclasses.replace(r, reading=r.reading + shifts.get(p, 0.0))

    f = function(Scripted(ModelTester(e0=1.3e-3), change), 27.0, 3.3)
    assert f.record.code == CODE
    assert f.worst == (0 if first_is_worst else len(rp) - 1)
    assert f.worst_point == (rp[0] if first_is_worst else rp[-1])
    # rp[0] is +10 pA (2 nVT = 76 mV): |I| grows; rp[-1] is -100 nA (2 nVT = 68 mV): |R|
    # and |I| shrink, so I_read - i_true > 0
    expected = (np.exp(big / 0.076) - 1) * 100 if first_is_worst else \
        (1 - np.exp(-big / 0.068)) * 100
    assert f.err_pct[f.worst] == pytest.approx(expected, rel=1e-6)
