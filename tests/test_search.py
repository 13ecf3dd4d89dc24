"""The code search: the known code for either step sign, at the range ends, and the best
neighbour; every measured code recorded."""
import pytest

from gralp.tester import Point
from gralp.trim import SEARCH_VCLAMPS, Search, search
from synthetic import ModelTester

STEP = 0.18e-3   # V a code


@pytest.mark.parametrize("dac", [-STEP, +STEP])
def test_known_code_either_step_sign(dac):
    # the zero of e(c) = e0 + dac (c - 32) lies 7.22 codes from mid, on the side set by dac
    model = ModelTester(e0=1.3e-3, dac=dac)
    s = search(model)
    assert s.code == (39 if dac < 0 else 25)
    assert s.code == model.best_code()
    assert s.m(s.code) == pytest.approx(model.m(s.code), abs=1e-15)


@pytest.mark.parametrize("dac", [-STEP, +STEP])
@pytest.mark.parametrize("zero_at, expected", [
    (0.33, 0), (-12.0, 0),       # the zero just inside, and beyond, the low end
    (62.67, 63), (76.0, 63),     # the zero just inside, and beyond, the high end
])
def test_range_ends(dac, zero_at, expected):
    model = ModelTester(e0=-dac * (zero_at - 32), dac=dac)
    s = search(model)
    assert s.code == expected == model.best_code()


@pytest.mark.parametrize("dac", [-STEP, +STEP])
@pytest.mark.parametrize("zero_at, expected", [(41.3, 41), (41.7, 42)])
def test_better_of_the_bracket(dac, zero_at, expected):
    model = ModelTester(e0=-dac * (zero_at - 32), dac=dac)
    assert search(model).code == expected == model.best_code()


def test_neighbour_outside_the_bracket():
    # a non-monotonic step: the bracket is (40, 41) with 41 its better code, but 42 is best
    table = [STEP * (40.6 - c) for c in range(64)]
    table[42] = -0.01e-3
    model = ModelTester(table=table)
    s = search(model)
    assert {40, 41, 42} <= set(s.figures)
    assert list(s.figures)[-1] == 42   # measured as the neighbour, after the bisection
    assert s.code == 42 == model.best_code()


def test_uses_both_clamp_points():
    # e has a large part linear in Vclamp; m is its mean over +-100 mV, so the code stays
    model = ModelTester(e0=1.3e-3, dac=-STEP, slope=0.02)
    s = search(model)
    assert s.code == 39
    c = s.code
    m, e_pos, e_neg = s.figures[c]
    assert e_pos == pytest.approx(model.e_code(c) + 0.02 * 0.1)
    assert e_neg == pytest.approx(model.e_code(c) - 0.02 * 0.1)
    assert m == pytest.approx((e_pos + e_neg) / 2)


def test_records_every_measured_code():
    model = ModelTester(e0=1.3e-3, dac=-STEP)
    s = search(model)
    measured = [p.code for batch in model.batches for p in batch]
    assert set(s.figures) == set(measured)
    assert all(p.cell == 1 and p.vclamp in SEARCH_VCLAMPS for b in model.batches for p in b)
    assert len(s.figures) <= 10   # ends, 6 bisections, the outer neighbour


@pytest.mark.parametrize("order", [(10, 11), (11, 10)])
def test_best_picks_the_smallest_abs_m_in_both_orders(order):
    s = Search(figures={10: (-0.5e-3, 0, 0), 11: (0.2e-3, 0, 0)})
    assert s.best(order) == 11
    s = Search(figures={10: (0.2e-3, 0, 0), 11: (-0.5e-3, 0, 0)})
    assert s.best(order) == 10


def test_point_rejects_codes_out_of_range():
    with pytest.raises(ValueError):
        Point(0.1, 64, 1)
    with pytest.raises(ValueError):
        Point(0.1, 3, 5)
