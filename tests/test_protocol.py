"""gralp.protocol on synthetic tables with known answers."""
import math

import pytest

from gralp import protocol
from gralp.protocol import ProtocolError, figures, read_table

NVT, IS = 0.026, 1e-15
TAU = 1.0944e-3


def rd(i, bend=0.0):
    s = 1 if i > 0 else -1
    return s * 2 * NVT * math.log(abs(i) * (1 + bend) / IS)


def rows(bends=(0, 0), order_first=True, hold1=-0.56e-9, step1=7e-9, t_shift=0.0):
    out = [("fit", 0, t, t, rd(t)) for t in (1e-10, 1e-8, -1e-10, -1e-8)]
    currents = [-0.6e-9, -0.57e-9, -0.56e-9, hold1, step1, 2e-9, 0.5e-9, 0.24e-9,
                -3e-9, -1e-9, -0.6e-9, -0.56e-9]
    k_big = 0 if order_first else len(currents) - 1
    for k, i in enumerate(currents):
        hold, j = divmod(k, 4)
        t = hold * 12e-3 + (11.99e-3 if j == 3 else (1, 2, 4)[j] * TAU) + t_shift
        bend = bends[0] if k == k_big else (bends[1] if k == 5 else 0.0)
        out.append(("end" if j == 3 else "sample", t, 0, i, rd(i, bend)))
    return out


def test_exact_law():
    out = figures(rows())
    assert out["reading_err_pct"] == pytest.approx(0, abs=1e-6)
    assert out["hold1_na"] == pytest.approx(-0.56)
    assert out["step1_na"] == pytest.approx(7.0)


@pytest.mark.parametrize("first", [True, False])
def test_worst_in_both_orders(first):
    out = figures(rows(bends=(0.04, 0.01), order_first=first))
    assert out["reading_err_pct"] == pytest.approx(4.0, rel=1e-3)


def test_hold1_off_and_no_reversal_fail():
    assert figures(rows(hold1=-0.50e-9))["reading_err_pct"] == protocol.FAILING
    assert figures(rows(step1=-1e-9))["reading_err_pct"] == protocol.FAILING


def test_sample_outside_its_hold_fails():
    assert figures(rows(t_shift=0.02e-3))["reading_err_pct"] == protocol.FAILING


def test_garbled_tables(tmp_path):
    with pytest.raises(ProtocolError):
        read_table(tmp_path / "none.txt")
    bad = tmp_path / "p.txt"
    bad.write_text("kind t target i_true reading\nfit 0 1e-10 x 0.5\n")
    with pytest.raises(ProtocolError, match="not a number"):
        read_table(bad)
    bad.write_text("kind t target i_true reading\nfit 0 1e-10 1e-10 0.5\n")
    with pytest.raises(ProtocolError, match="fit points"):
        figures(read_table(bad))
    assert protocol.main([str(tmp_path / "none.txt")]) == 1
