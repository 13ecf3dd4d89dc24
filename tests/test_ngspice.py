"""The NgspiceTester's plumbing against a stand-in gralp (tests/cases/standin_gralp.sp) on the
real bench fixture, and the sign-off command lines end to end on it. ngspice must be on PATH."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gralp.readout import current
from gralp.record import load_record
from gralp.tester import NgspiceTester, Point, TesterError, nodeset_lines
from gralp.trim import trim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "standin_header.inc"      # .temp 0, vdd 3.0, seed 11
HEADER_27 = CASES / "standin_header_27.inc"  # .temp 27, vdd 3.3, seed 11
NETLIST = CASES / "empty_netlist.sp"
TOP = CASES / "standin_gralp.sp"
# the stand-in's constants; e also holds a mismatch draw of 1 nV sigma
E0, STEP, TC, KV, DCM = 1.3e-3, 0.18e-3, 10e-6, 1e-3, 0.2
MM = 1e-8
NVT = {+1: 0.038, -1: 0.034}
IS = {+1: 1e-16, -1: 3e-16}


@pytest.fixture(autouse=True)
def ngspice_on_path():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the plumbing tests cannot run")


def standin_e(code, temp, vdd):
    return E0 + TC * (temp - 27) + KV * (vdd - 3.3) - STEP * (code - 32)


def standin_reading(i, e):
    s = 1 if i > 0 else -1
    return 2 * (s * NVT[s] * math.log(abs(i) / IS[s]) + e - DCM)


def standin_tester(tmp_path, **kw):
    kw.setdefault("top", TOP)
    return NgspiceTester(HEADER, NETLIST, tmp_path, **kw)


POINTS = [Point(0.1, 39, 1), Point(-0.1, 0, 1), Point(0.0, 63, 1), Point(0.05, 32, 2),
          Point(0.0, 36, 0, 1e-10), Point(-0.1, 36, 0, -1e-8), Point(0.1, 7, 0, 1e-7),
          Point(0.1, 7, 0, -1e-11)]


def check(points, results, temp, vdd):
    for p, r in zip(points, results):
        assert r.e == pytest.approx(standin_e(p.code, temp, vdd), abs=MM), p
        e = r.e
        if p.cell == 1:   # 1 GOhm to the bath, the bath 100 Ohm to 1.5 V
            i = (p.vclamp + e) / (1e9 + 100)
        elif p.cell == 2:   # 5 MOhm + 120 MOhm to the bath at DC
            i = (p.vclamp + e) / (125e6 + 100)
        else:   # the source and 1 GOhm to vcmd
            i = p.iin + e / 1e9
        assert r.i_true == pytest.approx(i, rel=1e-8), p
        # (10 printed digits of a ~1 V reading: a few nV)
        assert r.reading == pytest.approx(standin_reading(r.i_true, r.e), rel=1e-9, abs=5e-9), p


def test_corner_conditions(tmp_path):
    results = standin_tester(tmp_path, temp=0.0, vdd=3.0).measure(POINTS)
    check(POINTS, results, 0.0, 3.0)
    deck = (tmp_path / "deck.sp").read_text()
    assert ".temp" not in deck and "set numdgt=10" in deck


def test_override_of_temperature_and_supply(tmp_path):
    results = standin_tester(tmp_path, temp=27.0, vdd=3.3, override=True).measure(POINTS)
    check(POINTS, results, 27.0, 3.3)
    lines = (tmp_path / "deck.sp").read_text().splitlines()
    includes = [k for k, line in enumerate(lines) if line.startswith(".include")]
    assert lines[includes[-1] + 1:includes[-1] + 3] == [".temp 27.0", ".param vdd=3.3"]


def test_override_keeps_the_mismatch_sample(tmp_path):
    # the cold header overridden to 27 C and 3.3 V gives the 27 C header's results exactly
    # (two work folders: testers that share one share their solved states)
    at27 = NgspiceTester(HEADER_27, NETLIST, tmp_path / "a", top=TOP, temp=27.0, vdd=3.3)
    cold = standin_tester(tmp_path / "b", temp=27.0, vdd=3.3, override=True)
    a, b = at27.measure(POINTS), cold.measure(POINTS)
    assert a == b
    draw = a[0].e - standin_e(POINTS[0].code, 27.0, 3.3)
    assert 1e-12 < abs(draw) < MM
    # another seed draws another sample
    other = tmp_path / "seed12.inc"
    other.write_text(HEADER_27.read_text().replace("seed=11", "seed=12"))
    c = NgspiceTester(other, NETLIST, tmp_path, top=TOP, temp=27.0, vdd=3.3).measure(POINTS)
    assert abs(c[0].e - a[0].e) > 1e-12


def test_deck_includes_in_order(tmp_path):
    t = standin_tester(tmp_path)
    lines = t.deck(POINTS[:1]).splitlines()
    assert lines[0] == "* gralp tester batch"
    assert lines[1:5] == [f'.include "{HEADER}"', f'.include "{NETLIST}"', f'.include "{TOP}"',
                          f'.include "{ROOT / "benches" / "fixture.inc"}"']


def test_batches_in_chunks(tmp_path):
    whole = standin_tester(tmp_path / "a").measure(POINTS)
    chunked = standin_tester(tmp_path / "b", chunk=3).measure(POINTS)
    assert chunked == whole


def test_conditions_not_met(tmp_path):
    # the header runs at 0 C and 3.0 V: a tester set to 27 C without override must refuse it
    with pytest.raises(TesterError, match="ran at 0 C"):
        standin_tester(tmp_path, temp=27.0).measure(POINTS[:1])
    with pytest.raises(TesterError, match="ran at vdd 3 V"):
        standin_tester(tmp_path, vdd=3.3).measure(POINTS[:1])


def test_trim_on_the_standin(tmp_path):
    rec = trim(standin_tester(tmp_path, temp=0.0, vdd=3.0), 0.0, 3.0)
    # e(c) = 0.73 mV - 0.18 mV (c - 32): zero at 36.06
    assert rec.code == 36
    assert rec.m_v == pytest.approx(0.73e-3 - 4 * STEP, abs=MM)
    assert rec.pos.nvt_v == pytest.approx(NVT[+1], rel=1e-8)
    assert rec.neg.nvt_v == pytest.approx(NVT[-1], rel=1e-8)
    e = standin_e(36, 0.0, 3.0)
    assert rec.pos.is_a == pytest.approx(IS[+1] * math.exp(-(e - DCM) / NVT[+1]), rel=1e-6)
    assert rec.neg.is_a == pytest.approx(IS[-1] * math.exp((e - DCM) / NVT[-1]), rel=1e-6)


# --- failures: no partial results -----------------------------------------------------------

def test_nonzero_exit(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(f'.include "{TOP}"\n.include "{tmp_path / "absent.inc"}"\n')
    with pytest.raises(TesterError, match="exited with 1.*absent.inc"):
        standin_tester(tmp_path, top=top).measure(POINTS)


def test_op_that_fails(tmp_path):
    # a node with no solution: ngspice reports the op aborted
    top = tmp_path / "top.sp"
    top.write_text(TOP.read_text() + "Bbad bad 0 I = v(bad) > 0.5 ? 1m : -1m\n")
    with pytest.raises(TesterError, match="exited|error"):
        standin_tester(tmp_path, top=top).measure(POINTS[:2])


def test_op_by_transient_fallback_is_read_again(tmp_path):
    # with cell 0, a current source into a capacitor alone: no DC solution, and ngspice's
    # transient op "finishes successfully"; that group is read again from power-up (settle deck)
    top = tmp_path / "top.sp"
    top.write_text(TOP.read_text() + "Ifl 0 fl 1u\nBfl fl 0 I = {cell==0 ? 0 : 1} * v(fl)\n"
                   "Cfl fl 0 1n\n")
    results = standin_tester(tmp_path, top=top).measure(POINTS[:5])
    assert (tmp_path / "deck_settle.sp").is_file()
    assert "Ifl" not in (tmp_path / "deck_settle.sp").read_text()   # the deck includes the top
    check(POINTS[:5], results, 0.0, 3.0)


def test_settle_that_does_not_settle_fails(tmp_path):
    # the current source (cell 0) with e drifting by 1 V/s in a transient: a node with no DC
    # solution beside the macro (cell 0 only) makes the op fall back, and the read from
    # power-up has not settled by the end of its wait
    top = tmp_path / "top.sp"
    text = TOP.read_text().replace("+ standin_mm)", "+ standin_mm + (cell==0 ? time : 0))")
    assert text != TOP.read_text()
    top.write_text(text + "Idr 0 drift 1u\nBdr drift 0 I = {cell==0 ? 0 : 1} * v(drift)\n"
                   "Cdr drift 0 1n\n")
    with pytest.raises(TesterError, match="had not settled"):
        standin_tester(tmp_path, top=top).measure(POINTS[4:5])


def test_settle_with_reading_still_moving_fails(tmp_path):
    # cell 0 with e and the current settled but the reading still drifting (1 V/s): the read from
    # power-up has not settled (a tester reads the reading, not e alone)
    top = tmp_path / "top.sp"
    text = TOP.read_text().replace("V = min(v(vdd,vss)/2.5, 1) * (1.5 + (v(vlog,vss)",
                                   "V = min(v(vdd,vss)/2.5, 1) * (1.5 + (cell==0 ? time : 0) + "
                                   "(v(vlog,vss)")
    assert text != TOP.read_text()
    top.write_text(text)
    with pytest.raises(TesterError, match="its reading moved"):
        standin_tester(tmp_path, top=top, read="transient").measure([POINTS[4]])


def fake_ngspice(tmp_path, body):
    """An executable that stands for ngspice: called as NAME -b deck.sp -o deck.log."""
    exe = tmp_path / "fake_ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(0o755)
    return str(exe)


def test_printed_error_with_zero_exit(tmp_path):
    exe = fake_ngspice(tmp_path, 'echo "Error: no such vector v(pip)" > "$4"; exit 0')
    with pytest.raises(TesterError, match="printed an error: Error: no such vector"):
        standin_tester(tmp_path, ngspice=exe).measure(POINTS[:1])


def test_failed_fallback_group_is_read_again(tmp_path):
    # the second group's operating point fell back to a transient op that itself failed (an
    # error in that group only): that point is read again as a tester reads it, the first kept
    # (the two points are of two kinds, so each is a deck of its own: the fake reads which)
    body = ('case "$2" in\n'
            '*settle*) printf "e_0 = 1e-4\\nr_0 = 0.5\\ni_0 = 1e-10\\nvdd_0 = 3\\nt_0 = 10\\neh_0 = 1e-4\\n'
            'ih_0 = 1e-10\\nrh_0 = 0.5\\nplot_0 tran1\\n" > "$4";;\n'
            '*) if grep -q "alterparam vclamp=-0.1" "$2"; then\n'
            'printf "grp_start_0\\nNote: Transient op started\\n'
            'Error: Transient op failed, timestep too small\\nplot_0 dc2\\n" > "$4"\n'
            'else printf "grp_start_0\\ne_0 = 2e-4\\nr_0 = 0.6\\ni_0 = 1e-10\\nvdd_0 = 3\\n'
            'plot_0 dc1\\n" > "$4"; fi;;\n'
            'esac')
    exe = fake_ngspice(tmp_path, body)
    results = standin_tester(tmp_path, ngspice=exe).measure(POINTS[:2])
    assert [r.e for r in results] == [2e-4, 1e-4]
    assert (tmp_path / "deck_settle.sp").is_file()


def test_failed_fallback_with_exit_status_1_is_read_again(tmp_path):
    # ngspice exits with 1 when the deck's last analysis (here the only group's fallback) failed:
    # the group is read again as a tester reads it
    body = ('case "$2" in\n'
            '*settle*) printf "e_0 = 1e-4\\nr_0 = 0.5\\ni_0 = 1e-10\\nvdd_0 = 3\\nt_0 = 10\\neh_0 = 1e-4\\n'
            'ih_0 = 1e-10\\nrh_0 = 0.5\\nplot_0 tran1\\n" > "$4";;\n'
            '*) printf "grp_start_0\\nNote: Transient op started\\n'
            'Error: Transient op failed, timestep too small\\ndc simulation(s) aborted\\n" > "$4";'
            ' exit 1;;\n'
            'esac')
    exe = fake_ngspice(tmp_path, body)
    (r,) = standin_tester(tmp_path, ngspice=exe).measure(POINTS[:1])
    assert r.e == 1e-4
    # exit status 1 with no fallback is a failure
    exe = fake_ngspice(tmp_path, 'printf "grp_start_0\\ndc simulation(s) aborted\\n" > "$4"; exit 1')
    with pytest.raises(TesterError, match="exited with 1"):
        standin_tester(tmp_path, ngspice=exe).measure(POINTS[:1])


def test_error_outside_a_fallback_group_fails(tmp_path):
    # the same failed fallback, but an error in the other group too: that one is not forgiven
    body = ('printf "grp_start_0\\nError: no such vector v(pip)\\ne_0 = 2e-4\\nr_0 = 0.6\\n'
            'i_0 = 1e-10\\nvdd_0 = 3\\nplot_0 dc1\\ngrp_start_1\\nNote: Transient op started\\n'
            'Error: Transient op failed, timestep too small\\nplot_1 dc2\\n" > "$4"')
    exe = fake_ngspice(tmp_path, body)
    with pytest.raises(TesterError, match="printed an error: Error: no such vector"):
        standin_tester(tmp_path, ngspice=exe).measure(POINTS[:2])


def test_missing_value(tmp_path):
    exe = fake_ngspice(tmp_path, 'printf "e_0 = 1e-4\\nr_0 = 0.5\\nvdd_0 = 3\\nplot_0 op1\\n"'
                                 ' > "$4"')
    with pytest.raises(TesterError, match="no value of i_true for point 0"):
        standin_tester(tmp_path, ngspice=exe).measure(POINTS[:1])


def test_value_not_a_number(tmp_path):
    exe = fake_ngspice(tmp_path, 'printf "e_0 = 1e-4\\nr_0 = nan\\ni_0 = 1e-10\\nvdd_0 = 3\\n'
                                 'plot_0 op1\\n" > "$4"')
    with pytest.raises(TesterError, match="reading of point 0 .* is not a number: 'nan'"):
        standin_tester(tmp_path, ngspice=exe).measure(POINTS[:1])


def test_same_op_for_two_points(tmp_path):
    exe = fake_ngspice(tmp_path, 'printf "e_0 = 1\\nr_0 = 1\\ni_0 = 1\\nvdd_0 = 3\\nplot_0 op1\\n'
                                 'e_1 = 1\\nr_1 = 1\\ni_1 = 1\\nvdd_1 = 3\\nplot_1 op1\\n" > "$4"')
    # two groups of one kind (two codes), so one deck
    with pytest.raises(TesterError, match="did not each run their own analysis"):
        standin_tester(tmp_path, ngspice=exe).measure([Point(0.1, 39, 1), Point(0.1, 38, 1)])


def test_read_stops_at_its_count_of_time_points(tmp_path):
    # the guard is a count: a read whose transient needs more time points than max_points stops
    # there and fails, naming the limit (the same read with the default count passes)
    point = Point(0.1, 39, 1)
    with pytest.raises(TesterError, match="limit of 20 time points"):
        standin_tester(tmp_path / "a", read="transient", max_points=20).measure([point])
    (r,) = standin_tester(tmp_path / "b", read="transient").measure([point])
    assert r.e == pytest.approx(standin_e(39, 0.0, 3.0), abs=MM)
    with pytest.raises(ValueError, match="count of time points"):
        standin_tester(tmp_path / "c", max_points=0)


def test_missing_include_file(tmp_path):
    with pytest.raises(TesterError, match="no such file"):
        NgspiceTester(tmp_path / "absent.inc", NETLIST, tmp_path, top=TOP)


def test_ngspice_not_found(tmp_path):
    with pytest.raises(TesterError, match="not found on PATH"):
        standin_tester(tmp_path, ngspice="no-such-ngspice-here")


# --- the command lines on the stand-in ---------------------------------------------------------

def signoff_env(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_HEADER=str(HEADER), SIGNOFF_NETLIST=str(NETLIST),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="ss", SIGNOFF_VDD="3.0",
               SIGNOFF_TEMP="0", SIGNOFF_SEED="11")
    return env


def run(module, tmp_path, *args, env=None):
    proc = subprocess.run([sys.executable, "-m", module, "--top", str(TOP), *args], cwd=ROOT,
                          env=env or signoff_env(tmp_path), capture_output=True, text=True)
    figures = {}
    for line in proc.stdout.splitlines():
        if "=" in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return proc, figures


def test_trim_command(tmp_path):
    proc, fig = run("gralp.trim", tmp_path, "--out", str(tmp_path / "t27"), "--temp", "27",
                    "--vdd", "3.3")
    assert proc.returncode == 0, proc.stderr
    assert fig["code"] == 39   # e(c) = 1.3 mV - 0.18 mV (c - 32) at 27 C, 3.3 V
    assert fig["m_mv"] == pytest.approx(0.04, abs=1e-5)
    assert fig["n_pos"] == pytest.approx(0.038 / (1.380649e-23 * 300.15 / 1.602176634e-19),
                                         rel=1e-5)
    rec = load_record(tmp_path / "t27" / "trim.json")
    assert rec.code == 39 and rec.conditions["override"] is True
    assert rec.conditions["corner"] == "ss"
    proc, fig = run("gralp.trim", tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert fig["code"] == 36   # at the corner: 0 C, 3.0 V
    assert (tmp_path / "trim.json").is_file() and (tmp_path / "trim_points.csv").is_file()


def test_offset_command(tmp_path):
    proc, fig = run("gralp.offset", tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert all("=" not in line or line.count(" = ") == 1 for line in proc.stdout.splitlines())
    assert fig["code"] == 39                           # trimmed at 27 C, 3.3 V
    assert fig["trimmed_mv"] == pytest.approx(0.53, abs=1e-5)   # |0.73 - 7 x 0.18| at 0 C
    assert fig["untrimmed_mv"] == pytest.approx(0.73, abs=1e-5)
    assert fig["untrimmed0_mv"] == pytest.approx(0.73, abs=1e-5)
    assert fig["e100n_mv"] == pytest.approx(0.53, abs=1e-5)
    assert load_record(tmp_path / "trim.json").conditions["temp_c"] == 27.0
    assert (tmp_path / "offset_points.csv").is_file()


def test_function_command(tmp_path):
    env = signoff_env(tmp_path)
    env["SIGNOFF_SEED"] = ""   # a run without a mismatch sample
    proc, fig = run("gralp.function", tmp_path, env=env)
    assert proc.returncode == 0, proc.stderr
    assert fig["code"] == 36
    # the stand-in follows the law exactly: the decoded current is the true one
    assert fig["reading_err_pct"] < 1e-4
    rec = load_record(tmp_path / "trim.json")
    assert rec.conditions["seed"] is None and rec.conditions["corner"] == "ss"
    rows = np.genfromtxt(tmp_path / "function_points.csv", delimiter=",", names=True,
                         dtype=None, encoding=None)
    read = rows[rows["stage"] == "read"]
    assert len(read) == 102
    assert np.allclose(current(read["reading"], rec), read["i_true"], rtol=1e-6, atol=0)


def test_missing_environment(tmp_path):
    env = signoff_env(tmp_path)
    del env["SIGNOFF_HEADER"]
    proc, fig = run("gralp.offset", tmp_path, env=env)
    assert proc.returncode == 1 and proc.stdout == ""
    assert "SIGNOFF_HEADER is not set" in proc.stderr
    assert not (tmp_path / "trim.json").exists()


def test_failed_simulation_exits_nonzero(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(TOP.read_text() + "Bbad bad 0 I = v(bad) > 0.5 ? 1m : -1m\n")
    proc = subprocess.run([sys.executable, "-m", "gralp.function", "--top", str(top)], cwd=ROOT,
                          env=signoff_env(tmp_path), capture_output=True, text=True)
    assert proc.returncode == 1 and proc.stdout == ""
    assert "gralp.function: error:" in proc.stderr
    assert not (tmp_path / "trim.json").exists()
    assert not (tmp_path / "function_points.csv").exists()


def test_transient_read_mode(tmp_path):
    # read="transient": every point read as a tester reads it (DR6), with the same answers as
    # the DC sweeps, from one deck of transients and no DC sweep
    results = standin_tester(tmp_path, read="transient").measure(POINTS[:4])
    deck = (tmp_path / "deck_settle.sp").read_text()
    assert "tran " in deck and "dc vcmd" not in deck
    assert not (tmp_path / "deck.sp").exists()
    check(POINTS[:4], results, 0.0, 3.0)


def test_read_mode_garbled(tmp_path):
    with pytest.raises(ValueError, match="read is 'dc' or 'transient'"):
        standin_tester(tmp_path, read="transients")


def test_dead_zone_point_swept_down_from_the_mp_side(tmp_path):
    # a cell-model point at Vclamp 0 is reached from +20 mV down, from the MP side's state at
    # the tester's own conditions, and read at its own Vclamp: its current is what the 1 GOhm
    # carries at e (a few pA), not the 20 pA of the sweep's start. With no state at all it is
    # read after its wait at once; a later dead-zone point of the same cell model is solved at
    # its own Vclamp from a dead-zone state
    tester = standin_tester(tmp_path)
    deck = tester.deck([POINTS[2]])
    assert "dc vcmd 1.52 1.5 -0.001" in deck and "ev[20]" in deck
    (read,) = standin_tester(tmp_path / "fresh").measure([POINTS[2]])
    assert not (tmp_path / "fresh" / "deck.sp").exists()
    assert (tmp_path / "fresh" / "deck_settle.sp").is_file()
    tester.measure([Point(0.1, 63, 1)])
    (r,) = tester.measure([POINTS[2]])
    swept = (tmp_path / "deck.sp").read_text()
    assert "dc vcmd 1.52 1.5 -0.001" in swept and ".nodeset v(pip)=" in swept
    assert abs(r.i_true) < 5e-12
    assert r.e == pytest.approx(standin_e(63, 0.0, 3.0), abs=MM)
    assert read.e == pytest.approx(r.e, abs=MM)
    (at,) = tester.measure([Point(0.0, 60, 1)])
    assert "dc vcmd 1.501 1.5 -0.001" in (tmp_path / "deck.sp").read_text()
    assert at.e == pytest.approx(standin_e(60, 0.0, 3.0), abs=MM)


def test_dead_zone_read(tmp_path):
    # a dead-zone point read as a tester reads it: 3 s after the command steps there from
    # +20 mV, by the configuration's own integration method
    tester = standin_tester(tmp_path)
    settle = tester.deck([POINTS[2]], settle=True)
    assert " 3.001 0 0.03001" in settle and "method=" not in settle
    (r,) = standin_tester(tmp_path / "b", read="transient").measure([POINTS[2]])
    assert r.e == pytest.approx(standin_e(63, 0.0, 3.0), abs=MM)


def test_seeded_sweep_leads_in_by_two_steps(tmp_path):
    # from rest a sweep starts 10 steps below its point; from a solved state, 2
    tester = standin_tester(tmp_path)
    tester.measure([Point(0.1, 39, 1)])
    assert "dc vcmd 1.59 1.6 0.001" in (tmp_path / "deck.sp").read_text()
    (r,) = tester.measure([Point(0.1, 38, 1)])
    deck = (tmp_path / "deck.sp").read_text()
    assert "dc vcmd 1.598 1.6 0.001" in deck and "ev[2]" in deck
    assert r.e == pytest.approx(standin_e(38, 0.0, 3.0), abs=MM)


def test_short_fallback_in_dc_decks_only(tmp_path):
    # the DC batch's transient op is short (its groups are read again); a tester's read keeps
    # the configuration's own
    tester = standin_tester(tmp_path)
    assert ".option optran=0 0 1 1u 0.0001 0" in tester.deck(POINTS[:2])
    assert "optran" not in tester.deck(POINTS[:3], settle=True)


def test_state_seeds_the_next_sweep_of_its_kind(tmp_path):
    # the first deck solves from rest and writes its state; a later point of the same kind (cell,
    # current, side) starts from it, one of another kind does not; the results are the same
    tester = standin_tester(tmp_path)
    first = tester.measure([Point(0.1, 39, 1)])
    assert ".nodeset" not in (tmp_path / "deck.sp").read_text()
    assert "wrnodev" in (tmp_path / "deck.sp").read_text()
    again = tester.measure([Point(0.09, 20, 1)])
    assert ".nodeset v(pip)=" in (tmp_path / "deck.sp").read_text()
    # the element MN's side with no state of its own: read as a tester reads it, whose settled
    # end then seeds the next point there
    (tmp_path / "deck.sp").unlink()
    mn = tester.measure([Point(-0.1, 39, 1)])
    assert not (tmp_path / "deck.sp").exists()
    assert "wrnodev" in (tmp_path / "deck_settle.sp").read_text()
    mn2 = tester.measure([Point(-0.1, 40, 1)])
    assert ".nodeset v(pip)=" in (tmp_path / "deck.sp").read_text()
    assert mn[0].e - mn2[0].e == pytest.approx(STEP, abs=MM)
    fresh = standin_tester(tmp_path / "fresh").measure([Point(0.09, 20, 1)])
    assert again[0].e == pytest.approx(fresh[0].e, abs=MM)
    assert first[0].e == pytest.approx(standin_e(39, 0.0, 3.0), abs=MM)


def test_nodeset_lines(tmp_path):
    good = tmp_path / "good.ic"
    good.write_text("* Intermediate Transient Solution\n.ic v(pip) = 1.40013\n"
                    ".ic v(xdut.xcore.vbp) = 2.25553\n")
    assert nodeset_lines(good) == [".nodeset v(pip)=1.40013", ".nodeset v(xdut.xcore.vbp)=2.25553"]
    bad = tmp_path / "bad.ic"
    bad.write_text(".ic v(pip) = 1.4\nnot a state\n")
    with pytest.raises(TesterError, match="not a node state line"):
        nodeset_lines(bad)
    empty = tmp_path / "empty.ic"
    empty.write_text("* nothing\n")
    with pytest.raises(TesterError, match="holds no node state"):
        nodeset_lines(empty)


def test_seed_is_the_nearest_state_of_the_same_sign(tmp_path):
    # states of both signs and several currents: a point takes the one nearest in current on its
    # own side, whatever order they were solved in; a dead-zone start takes none of them
    from gralp.tester import _STATES, State, element_current
    assert element_current(Point(0.1, 32, 1)) == pytest.approx(1e-10, rel=1e-9)
    assert element_current(Point(-0.1, 32, 2)) == pytest.approx(-0.8e-9, rel=1e-9)
    assert element_current(Point(0.0, 32, 0, -1e-8)) == -1e-8
    assert element_current(Point(0.0, 32, 1)) == 0.0
    tester = standin_tester(tmp_path)
    far = State(0, 1e-8, 0.0, tester.temp, tester.vdd, tmp_path / "far.ic")
    near = State(1, 0.0, 0.1, tester.temp, tester.vdd, tmp_path / "near.ic")
    other = State(1, 0.0, -0.1, tester.temp, tester.vdd, tmp_path / "other.ic")
    for order in ([far, near, other], [other, near, far]):
        _STATES[tester.workdir] = list(order)
        # cell 0 at +150 pA, Vclamp 0 (sweep from -10 mV): the +100 pA state of cell model 1
        assert tester._seed([Point(0.0, 40, 0, 1.5e-10)]) is near
        assert tester._seed([Point(0.0, 40, 0, -1.5e-10)]) is other
        assert tester._seed([Point(0.0, 40, 0, 3e-9)]) is far
        # 200 nA: more than a decade from every state
        assert tester._seed([Point(0.0, 40, 0, 2e-7)]) is None
    _STATES.pop(tester.workdir)


def test_first_group_needs_no_reset(tmp_path):
    # a deck's first group takes its parameters from the deck's text (a reset costs as much as
    # loading the deck); a second group of the deck is set with alterparam and a reset
    tester = standin_tester(tmp_path)
    one = tester.deck([Point(0.1, 39, 1)])
    assert ".param vclamp=0.1 code=39 cell=1 iin=0.0" in one
    assert "reset" not in one.split(".control")[1]
    two = tester.deck([Point(0.1, 39, 1), Point(0.1, 38, 1)])
    assert two.split(".control")[1].count("reset") == 1
    assert "alterparam code=38" in two


def test_states_in_a_folder_with_capitals(tmp_path):
    # ngspice lower-cases a control line's words: an absolute path with capitals (mktemp's
    # folders) would name a folder that does not exist, and no state would be written
    work = tmp_path / "Work_ABC"
    tester = standin_tester(work)
    tester.measure([Point(0.1, 39, 1)])
    assert list((work / "states").glob("*.ic"))
    tester.measure([Point(0.09, 20, 1)])
    assert ".nodeset v(pip)=" in (work / "deck.sp").read_text()


def standin_refs():
    """The stand-in's references (tests/cases/standin_gralp.sp): copies that follow its law at the
    designed numbers, V_s = nVT_s ln(Iref M_s / Is_s), dV_s = nVT_s ln 30."""
    return (NVT[1] * math.log(20e-9 * 0.5 / IS[1]), NVT[1] * math.log(30),
            NVT[-1] * math.log(20e-9 * 0.05 / IS[-1]), NVT[-1] * math.log(30))


def test_references_are_read_at_every_point(tmp_path):
    results = standin_tester(tmp_path, refs=True).measure(POINTS)
    check(POINTS, results, 0.0, 3.0)
    for r in results:
        got = (r.refs.v_p, r.refs.dv_p, r.refs.v_n, r.refs.dv_n)
        assert got == pytest.approx(standin_refs(), rel=1e-9)
    deck = (tmp_path / "deck.sp").read_text()
    assert "refp refpk refn refnk refc gralp" in deck and "refs_load" in deck
    channel = standin_tester(tmp_path / "c").measure(POINTS[:2])
    assert all(r.refs is None for r in channel)
    assert "gralp_channel" in (tmp_path / "c" / "deck.sp").read_text()


def test_trim_with_references_on_the_standin(tmp_path):
    """The trim through ngspice: c_s is the stand-in's reading constant (e - dcm, signed as the
    polarity's |R| / 2 holds it), and the referenced readout returns the applied currents."""
    from gralp.readout import current_referenced
    t = standin_tester(tmp_path, temp=27.0, vdd=3.3, override=True, refs=True)
    record = trim(t, 27.0, 3.3)
    d = standin_e(record.code, 27.0, 3.3) - DCM
    assert record.ref["pos"].c_v == pytest.approx(d, abs=1e-7)
    assert record.ref["neg"].c_v == pytest.approx(-d, abs=1e-7)
    pts = [Point(0.0, record.code, 0, i) for i in (1e-11, -1e-11, 1e-7, -1e-7)]
    for p, r in zip(pts, t.measure(pts)):
        assert current_referenced(r.reading, r.refs, record) == pytest.approx(r.i_true, rel=1e-5)


def test_a_run_of_currents_is_one_log_sweep(tmp_path):
    """Currents of one sign at one Vclamp on the quarter-decade grid: one DC sweep of the log
    source, from above the largest down, each point where the stand-in puts it."""
    from gralp.function import MAGNITUDES
    pts = [Point(0.1, 36, 0, s * i) for s in (1, -1) for i in MAGNITUDES]
    results = standin_tester(tmp_path, temp=0.0, vdd=3.0).measure(pts)
    check(pts, results, 0.0, 3.0)
    for p, r in zip(pts, results):
        assert r.i_true == pytest.approx(p.iin + r.e / 1e9, rel=1e-8)
    decks = sorted(tmp_path.glob("deck*.sp"))
    text = "\n".join(d.read_text() for d in decks)
    assert text.count("dc vlgi") == 1   # the last deck: the negative sweep
    assert "dc vlgi -6.75 -11.0 -0.25" in text
