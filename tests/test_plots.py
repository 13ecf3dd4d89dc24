"""The datasheet plots' readers (doc/plots.py): run logs, wrdata tables, the checks against print."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "plots", Path(__file__).resolve().parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

LOG = """Note: Simulation executed from .control section
No. of Data Rows : 725
band_mv = 2.5198e+00
rfin_v = -8.542720000e-01
t_us = 1.0786403538e+02
vdd#branch                        -0.000114028
"""

TABLE = """ frequency       inoise_spectrum 
 1.00000000e+00  2.00000000e-14 
 1.00000000e+01  2.00000000e-14 
 1.00000000e+02  2.00000000e-14 
"""


def test_figures_known_answer(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    f = plots.figures(tmp_path / "run.log", ("band_mv", "t_us"))
    assert f == {"band_mv": 2.5198, "t_us": 107.86403538}


def test_figures_missing_file_or_figure(tmp_path):
    with pytest.raises(plots.PlotError, match="absent.log: no such log"):
        plots.figures(tmp_path / "absent.log", ("t_us",))
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises(plots.PlotError, match="run.log: no figure pm_10p_deg"):
        plots.figures(tmp_path / "run.log", ("t_us", "pm_10p_deg"))


def test_figures_garbled(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("1.0786403538e+02", "1.07.8"))
    with pytest.raises(plots.PlotError, match="run.log: t_us is not a number"):
        plots.figures(tmp_path / "run.log", ("t_us",))
    (tmp_path / "run.log").write_text(LOG + "t_us = 3\n")
    with pytest.raises(plots.PlotError, match="t_us printed twice"):
        plots.figures(tmp_path / "run.log", ("t_us",))
    (tmp_path / "run.log").write_text(LOG.replace("1.0786403538e+02", "nan"))
    with pytest.raises(plots.PlotError, match="not a finite number"):
        plots.figures(tmp_path / "run.log", ("t_us",))


def test_table_known_answer(tmp_path):
    (tmp_path / "s.txt").write_text(TABLE)
    d = plots.table(tmp_path / "s.txt", "frequency", ["inoise_spectrum"])
    assert list(d["frequency"]) == [1.0, 10.0, 100.0]
    assert list(d["inoise_spectrum"]) == [2e-14] * 3


def test_table_missing_or_garbled(tmp_path):
    with pytest.raises(plots.PlotError, match="absent.txt: ngspice wrote no data"):
        plots.table(tmp_path / "absent.txt", "frequency", ["inoise_spectrum"])
    bad = tmp_path / "bad.txt"
    for text, fault in ((TABLE.replace("1.00000000e+01", "1.0e+0x"), "not numbers"),
                        (TABLE + " 2.0e+02\n", "not numbers"),
                        (TABLE.replace("inoise_spectrum", "onoise_spectrum"), "no column"),
                        (TABLE.replace("1.00000000e+02", "5.00000000e+00"), "does not rise"),
                        ("", "empty")):
        bad.write_text(text)
        with pytest.raises(plots.PlotError, match=f"bad.txt: .*{fault}"):
            plots.table(bad, "frequency", ["inoise_spectrum"])


def test_band_rms_of_a_flat_density():
    f = np.logspace(0, math.log10(5e3), 75)
    assert plots.band_rms(f, np.full_like(f, 2e-14)) == pytest.approx(2e-14 * math.sqrt(4999),
                                                                     rel=1e-6)


def test_margin_known_answers():
    # an integrator: |T| = fu / f, phase -90 deg: 90 deg at fu (log interpolation is exact)
    f = np.logspace(-2, 9, 441)
    pm, fc = plots.margin(f, 1234.0 / f, np.full_like(f, -90.0))
    assert (pm, fc) == (pytest.approx(90.0), pytest.approx(1234.0, rel=1e-9))
    # two poles, 1 Hz and 1 kHz, dc gain 1e5: the crossing and margin worked out exactly
    t = 1e5 / ((1 + 1j * f / 1.0) * (1 + 1j * f / 1e3))
    fx = 1e3 * math.sqrt((-1 + math.sqrt(1 + 4 * (1e5 * 1e-3) ** 2)) / 2)
    pmx = 180 - math.degrees(math.atan(fx) + math.atan(fx / 1e3))
    pm, fc = plots.margin(f, np.abs(t), np.degrees(np.unwrap(np.angle(t))))
    assert fc == pytest.approx(fx, rel=2e-3)
    assert pm == pytest.approx(pmx, abs=0.2)
    with pytest.raises(ValueError, match="does not cross"):
        plots.margin(f, np.full_like(f, 0.5), np.zeros_like(f))


def test_settle_time_known_answer():
    t = np.arange(0, 1001e-6, 1e-6)
    rd = np.where(t < 20.5e-6, 0.85, -0.85 + 1.7 * np.exp(-(t - 20.5e-6) / 20e-6))
    rd = np.where(t > 700.5e-6, rd - 2.5e-3, rd)     # the band's 5 % step, after 690 us
    # |rd - rfin| falls below 2.5 mV at 20 us * ln(1.7 / 2.5e-3) = 130.47 us after the edge:
    # the last point outside is 129.5 us after it
    assert plots.settle_time_us(t, rd, -0.85, 2.5e-3) == pytest.approx(129.5, abs=1e-6)
    assert plots.settle_time_us(t, rd + 0.01, -0.85, 2.5e-3) == 690.0


def test_a_missing_file_writes_no_plot(tmp_path, monkeypatch, capsys):
    # the first plot is made, the second's file is missing: nothing is written
    def first(run):
        fig, _ = plots.plt.subplots()
        return [("first.png", fig)]

    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    monkeypatch.setattr(plots, "PLOTS", (("noise", first), ("noise", plots.noise)))
    (tmp_path / "doc").mkdir()
    (tmp_path / "run" / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "run" / "noise" / "tt" / "command.log").write_text(
        "irn_neg_pa = 1.0\nirn_pos_pa = 1.0\nirn_pa = 1.0\n")
    assert plots.main([str(tmp_path / "run")]) == 1
    assert "noise_spectrum_pos.txt: ngspice wrote no data" in capsys.readouterr().err
    assert list((tmp_path / "doc").iterdir()) == []


def test_data_that_do_not_give_the_printed_figure_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    monkeypatch.setattr(plots, "CORNERS", ("tt",))
    monkeypatch.setattr(plots, "PLOTS", (("noise", plots.noise), ("loop", plots.bode)))
    (tmp_path / "doc").mkdir()
    folder = tmp_path / "run" / "noise" / "tt"
    folder.mkdir(parents=True)
    for side in ("pos", "neg"):
        (folder / f"noise_spectrum_{side}.txt").write_text(TABLE)
    irn = 2e-14 * math.sqrt(99) * 1e12
    (folder / "command.log").write_text(f"irn_neg_pa = {irn}\nirn_pos_pa = 1.5\nirn_pa = 1.5\n")
    assert plots.main([str(tmp_path / "run")]) == 1
    assert "noise_spectrum_pos.txt: the data give irn (pA) 0.198997, the run printed 1.5" \
        in capsys.readouterr().err
    assert list((tmp_path / "doc").iterdir()) == []
    (folder / "command.log").write_text(f"irn_neg_pa = {irn}\nirn_pos_pa = {irn}\nirn_pa = {irn}\n")
    # a run without the loop bench's folder leaves its plot as it was
    assert plots.main([str(tmp_path / "run")]) == 0
    assert "no folder of loop" in capsys.readouterr().out
    assert [p.name for p in (tmp_path / "doc").iterdir()] == ["noise.png"]
    assert b"generated by doc/plots.py from " in (tmp_path / "doc" / "noise.png").read_bytes()


def test_a_run_with_no_plots_bench_fails(tmp_path, capsys):
    (tmp_path / "run" / "ota_ac").mkdir(parents=True)
    assert plots.main([str(tmp_path / "run")]) == 1
    assert "holds none of the benches" in capsys.readouterr().err


def test_stamp_names_the_run_commit(tmp_path):
    # a run folder inside a git checkout: the stamp names its commit, and '+changes' where a
    # tracked file differs from it; outside a checkout it says so
    import subprocess
    outside = tmp_path / "outside"
    outside.mkdir()
    assert plots.run_commit(outside) == "no commit"
    repo = tmp_path / "repo"
    (repo / "build" / "run").mkdir(parents=True)
    git = ["git", "-C", str(repo), "-c", "user.name=t", "-c", "user.email=t@t"]
    subprocess.run(git[:3] + ["init", "-q"], check=True)
    (repo / "a.txt").write_text("a\n")
    subprocess.run(git + ["add", "a.txt"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "one"], check=True)
    head = subprocess.run(git[:3] + ["rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    assert plots.run_commit(repo / "build" / "run") == head
    (repo / "a.txt").write_text("b\n")
    assert plots.run_commit(repo / "build" / "run") == head + "+changes"
