"""The noise bench's reading of its runs, and its two runs on the stand-in gralp (ngspice)."""
import math
import shutil

import pytest

from gralp.modelbench import read_columns
from gralp.noise import Side, band_sweep, measure, read_side, spectrum_name, worst
from gralp.tester import NgspiceTester, TesterError
from test_ngspice import HEADER, NETLIST, TOP

LOG = """op_e_v = 5.1238e-05
op_i_a = -9.9949e-11
irn_pa = 1.0003
onoise_uv = 128.58
f_lo_hz = 0.99763
f_hi_hz = 5000
"""


def test_read_side_known_values():
    s = read_side(LOG, "neg", -0.1)
    assert (s.e_v, s.i_a, s.irn_pa, s.onoise_uv) == (5.1238e-05, -9.9949e-11, 1.0003, 128.58)


def test_worst_in_both_orders():
    a = Side("neg", -0.1, 0, -1e-10, 1.2, 0)
    b = Side("pos", 0.1, 0, 1e-10, 0.9, 0)
    assert worst([a, b]) is a
    assert worst([b, a]) is a


def test_missing_and_garbled_values_fail():
    with pytest.raises(TesterError, match="no value of irn_pa"):
        read_side(LOG.replace("irn_pa", "irn"), "neg", -0.1)
    with pytest.raises(TesterError, match="irn_pa is not a number"):
        read_side(LOG.replace("1.0003", "1.0.3"), "neg", -0.1)


def test_band_ends_on_5_khz():
    # ngspice's "dec 20 1 5k" stops at 4.47 kHz; the grid is anchored on 5 kHz instead
    n, lo, hi = band_sweep().split()[1:]
    assert (int(n), float(hi)) == (20, 5000.0)
    assert 0.99 < float(lo) <= 1.0
    assert abs(math.log10(5000 / float(lo)) * 20 - round(math.log10(5000 / float(lo)) * 20)) < 1e-9
    with pytest.raises(TesterError, match="not the band"):
        read_side(LOG.replace("f_hi_hz = 5000", "f_hi_hz = 4466.8"), "neg", -0.1)


def test_operating_point_off_its_check_fails():
    # a false state: pip 0.63 V off vcmd and 175 nA (the transient op's end at ss)
    bad = LOG.replace("5.1238e-05", "0.626").replace("-9.9949e-11", "-1.7476e-07")
    with pytest.raises(TesterError, match="not the clamp's"):
        read_side(bad, "neg", -0.1)
    # the current of the other sign (a swapped side)
    with pytest.raises(TesterError, match="not the clamp's"):
        read_side(LOG, "pos", 0.1)


def test_standin_noise_is_the_cell_resistor_alone(tmp_path):
    # the stand-in holds pip with an ideal source and reads the current through a noiseless
    # law, so the input-referred noise is the 1 GOhm's 4kT/R over 1 Hz - 5 kHz, at 0 C
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    # a work folder with capitals (ngspice lower-cases the state file's name in its control lines)
    tester = NgspiceTester(HEADER, NETLIST, tmp_path / "Noise_ABC", top=TOP)
    sides = measure(tester)
    expected = math.sqrt(4 * 1.380649e-23 * 273.15 / 1e9 * (5000 - 1)) * 1e12
    assert [s.name for s in sides] == ["neg", "pos"]
    for s in sides:
        assert s.irn_pa == pytest.approx(expected, rel=0.03), s
        assert s.i_a == pytest.approx(s.vclamp / 1e9, rel=0.02)
        # the side's spectrum, in the folder with capitals: flat, and its integral is irn
        d = read_columns(tester.workdir / spectrum_name(s.name), ["frequency", "inoise_spectrum"])
        f, n = d["frequency"], d["inoise_spectrum"]
        assert (f[0], f[-1]) == (pytest.approx(1.0, rel=0.01), pytest.approx(5000.0))
        assert n == pytest.approx(expected * 1e-12 / math.sqrt(5000 - 1), rel=0.03)
        trapezoid = sum((a * a + b * b) / 2 * (g - e) for a, b, e, g in zip(n, n[1:], f, f[1:]))
        assert math.sqrt(trapezoid) * 1e12 == pytest.approx(s.irn_pa, rel=1e-4)
