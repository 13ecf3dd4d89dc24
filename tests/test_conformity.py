"""gralp.conformity on synthetic tables with known answers."""
import math

import pytest

from gralp import conformity
from gralp.conformity import Point, PointsError, figures, read_points

NVT = {1: 0.026, -1: 0.027}     # n VT per sign, V
IS = {1: 5e-16, -1: 1.5e-15}    # Is per sign, A
TARGETS = [10e-12 * 10 ** (k / 4) for k in range(17)]


def reading(i, vclamp=0.0, bend=0.0):
    """2 s n VT ln(|I| / Is) with an extra relative error 'bend' on the current."""
    s = 1 if i > 0 else -1
    return s * 2 * NVT[s] * math.log(abs(i) * (1 + bend) / IS[s])


def table(bends=None, i_scale=None):
    bends, i_scale = bends or {}, i_scale or {}
    points = []
    for vclamp in (-0.1, 0.0, 0.1):
        for s in (1, -1):
            for t in [1e-12] + TARGETS:
                i = s * t * i_scale.get((vclamp, s * t), 1.0)
                points.append(Point(vclamp, s * t, i, reading(i, vclamp, bends.get((vclamp, s * t), 0.0)), 0.0))
    return points


def test_exact_law_gives_zero_residual_and_the_fit():
    out = figures(table())
    assert out["err_pct"] == pytest.approx(0, abs=1e-6)
    assert out["nvt_pos_mv"] == pytest.approx(26.0)
    assert out["nvt_neg_mv"] == pytest.approx(27.0)
    assert out["is_pos_a"] == pytest.approx(5e-16, rel=1e-6)
    assert out["is_neg_a"] == pytest.approx(1.5e-15, rel=1e-6)


@pytest.mark.parametrize("first", [True, False])
def test_worst_residual_in_both_orders(first):
    # a 3% error at one point and 1% at another, placed first or last in the table
    big, small = 0.03, 0.01
    a, b = (big, small) if first else (small, big)
    out = figures(table({(-0.1, 10e-12): a, (0.1, -100e-9): b}))
    assert out["err_pct"] == pytest.approx(3.0, rel=1e-3)
    assert out["worst_vclamp_mv"] == pytest.approx(-100 if first else 100)
    assert out["err_vclamp_0_pct"] == pytest.approx(0, abs=1e-6)


def test_sign_of_error_and_factor_two():
    # a reading that decodes to twice the current is a 100% residual, not 50%
    out = figures(table({(0.1, TARGETS[8]): 1.0}))
    assert out["err_pct"] == pytest.approx(100.0, rel=1e-6)


def test_swapped_polarity_fails_the_fit():
    points = [Point(p.vclamp, p.target, p.i_true, -p.reading, p.e) for p in table()]
    with pytest.raises(Exception):
        figures(points)


def test_point_off_its_target_gives_a_failing_figure():
    out = figures(table(i_scale={(0.0, -10e-12): 1.02}))
    assert out["err_pct"] == conformity.FAILING
    assert "missed its target" in out["note"]


def test_stretch_point_is_separate():
    out = figures(table({(0.0, 1e-12): 0.2}))
    assert out["err_1p_pct"] == pytest.approx(20.0, rel=1e-6)
    assert out["err_pct"] == pytest.approx(0, abs=1e-6)


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(PointsError, match="no such"):
        read_points(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("vclamp target i_true reading e\n0 1e-10 1e-10 0.5\n")
    with pytest.raises(PointsError, match="fields"):
        read_points(bad)
    bad.write_text("vclamp target i_true reading e\n0 1e-10 1e-10 abc 0\n")
    with pytest.raises(PointsError, match="not a number"):
        read_points(bad)
    bad.write_text("time target i_true reading e\n")
    with pytest.raises(PointsError, match="header"):
        read_points(bad)
    assert conformity.main([str(tmp_path / "none.txt")]) == 1
