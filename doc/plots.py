"""Datasheet plots from a sign-off run's folder (default build/signoff/gralp/spec).

    python3 doc/plots.py [RUN_SPEC_FOLDER]    (make plots)

Writes doc/transfer.png (the reading against the current, both signs, tt/ss/ff: the conformity
bench's points), doc/conformity.png (the residual after the two-point fit, the same points),
doc/model.png (the model's outp less the transistors', the model bench's data), doc/noise.png
(the input-referred spectrum of each side, the noise bench's), doc/settle.png (the reading after
the reversal, the settle bench's) and doc/bode.png (the clamp loop's gain at 10 pA and 100 nA,
the worse sign's, the loop bench's). Each curve is checked against the figure that its run
printed; a file that is missing or garbled, or data that do not give the printed figure, stop
the script before it writes any PNG. A run without a bench's folder (signoff sim of some
benches) leaves that bench's plots as they were. Each PNG carries a tEXt chunk that says it is
generated and by what.
"""
from __future__ import annotations

import math
import os
import re
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gralp import conformity  # noqa: E402
from gralp.fit import FitError  # noqa: E402
from gralp.model import Params, outp  # noqa: E402
from gralp.modelbench import read_columns  # noqa: E402
from gralp.tester import TesterError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
DOC = ROOT / "doc"
NOISE_BAND_HZ = (1.0, 5e3)   # the noise row's band (gralp/noise.py)
SETTLE_EDGE_S = 20.5e-6      # the middle of the settle bench's edge (benches/settle.sp)
SETTLE_STOP_S = 690e-6       # where it takes the final value (the band's 5 % step follows)


class PlotError(Exception):
    """A run's file that is missing or garbled, or data that do not give its printed figure."""

    def __init__(self, path, fault: str):
        super().__init__(f"{path}: {fault}")


def figures(path: Path, names) -> dict[str, float]:
    """The figures `names` from a run's log: lines "name = value", each name once."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(path, "no such log")
    found: dict[str, float] = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE):
        name, value = m.groups()
        if name not in names:
            continue
        if name in found:
            raise PlotError(path, f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise PlotError(path, f"{name} is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise PlotError(path, f"{name} is not a finite number: {value!r}")
    missing = [n for n in names if n not in found]
    if missing:
        raise PlotError(path, "no figure " + ", ".join(missing))
    return found


def table(path: Path, scale: str, names) -> dict[str, np.ndarray]:
    """An ngspice wrdata file (wr_singlescale, wr_vecnames): its scale, rising, and `names`."""
    try:
        d = read_columns(path, [scale, *names])
    except TesterError as e:
        raise PlotError(path, e.fault) from None
    if not np.all(np.diff(d[scale]) > 0):
        raise PlotError(path, f"the {scale} column does not rise")
    return d


def band_rms(f: np.ndarray, density: np.ndarray) -> float:
    """sqrt of the trapezoidal integral of density^2 over f (ngspice's integ)."""
    p = density ** 2
    return math.sqrt(float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(f))))


def margin(f: np.ndarray, mag: np.ndarray, ph: np.ndarray) -> tuple[float, float]:
    """(phase margin in deg, its crossover in Hz): the worst over the crossings of |T| = 1, each
    interpolated in log f, |T| in log and the phase linearly, as benches/loop_probe.inc does."""
    best = None
    for k in range(1, len(f)):
        a, b = mag[k - 1], mag[k]
        if (a >= 1) != (b >= 1):
            w = math.log(a) / (math.log(a) - math.log(b))
            fx = f[k - 1] * (f[k] / f[k - 1]) ** w
            pm = 180 + ph[k - 1] + w * (ph[k] - ph[k - 1])
            if best is None or pm < best[0]:
                best = (float(pm), float(fx))
    if best is None:
        raise ValueError("|T| does not cross 1")
    return best


def settle_time_us(t: np.ndarray, rd: np.ndarray, rfin: float, band_v: float) -> float:
    """The settle bench's t_us: from the edge's middle until the reading last stands outside the
    band about rfin, before SETTLE_STOP_S (which it gives if the reading never enters it)."""
    outside = (np.abs(rd - rfin) > band_v) & (t < SETTLE_STOP_S)
    tlast = float(np.max(t * outside))
    return SETTLE_STOP_S * 1e6 if tlast >= SETTLE_STOP_S - 1e-6 else (tlast - SETTLE_EDGE_S) * 1e6


def check(path: Path, what: str, mine: float, printed: float, tol: float) -> None:
    if not abs(mine - printed) <= tol:
        raise PlotError(path, f"the data give {what} {mine:.6g}, the run printed {printed:.6g}")


def run_commit(run: Path) -> str:
    """The commit of the checkout that holds a run folder (git's short hash, with '+changes'
    where its tracked files differ from it); 'no commit' outside a git checkout."""
    try:
        head = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(run), "status", "--porcelain",
                                "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit"
    return head + ("+changes" if dirty else "")


def stamp(path: Path, run: Path, by: str = "doc/plots.py") -> None:
    """Add a tEXt chunk after IHDR: generated, by what, from which run folder or file, and the
    commit of the checkout that made that run."""
    text = (b"Comment\0generated by " + by.encode() + b" from " + str(run).encode()
            + b" (commit " + run_commit(run if run.is_dir() else run.parent).encode()
            + b"); do not edit")
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(
        ">I", zlib.crc32(b"tEXt" + text))
    data = path.read_bytes()
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    path.write_bytes(data[:end] + chunk + data[end:])


def save(fig, name: str, run: Path) -> None:
    path = DOC / name
    tmp = path.with_name(path.name + ".tmp")
    fig.tight_layout()
    fig.savefig(tmp, dpi=90, format="png")
    plt.close(fig)
    stamp(tmp, run)
    os.replace(tmp, path)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def transfer_and_residual(run: Path) -> list:
    f1, a1 = plt.subplots(figsize=(6, 3.6))
    f2, a2 = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        pts = [p for p in conformity.read_points(run / "conformity" / c / "points.txt")
               if p.vclamp == conformity.FIT_VCLAMP and abs(p.target) >= conformity.RANGE[0]]
        laws = conformity.fit_laws(pts)
        for s, style in ((+1, "-"), (-1, "--")):
            side = sorted((p for p in pts if p.target * s > 0), key=lambda p: abs(p.i_true))
            i = np.array([abs(p.i_true) for p in side])
            a1.semilogx(i, [p.reading for p in side], style, marker=".",
                        label=f"{c}, I {'>' if s > 0 else '<'} 0")
            a2.semilogx(i, [100 * conformity.residual(p, laws) for p in side], style,
                        marker=".", label=f"{c}, I {'>' if s > 0 else '<'} 0")
    a1.set_xlabel("|I| (A)")
    a1.set_ylabel("reading outp - outn (V)")
    a1.set_title("Transfer at Vclamp 0, code 32 (schematic with extracted pair)", fontsize=9)
    a1.legend(fontsize=7, ncol=2)
    a1.grid(True, which="both", lw=0.3)
    a2.set_xlabel("|I| (A)")
    a2.set_ylabel("decoded / true - 1 (%)")
    a2.set_title("Residual after the two-point fit, Vclamp 0 (row: all Vclamp, +-5 %)", fontsize=9)
    a2.legend(fontsize=7, ncol=2)
    a2.grid(True, which="both", lw=0.3)
    return [("transfer.png", f1), ("conformity.png", f2)]


def model_error(run: Path) -> list:
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        folder = run / "model" / c
        figs = figures(folder / "command.log",
                       ("n_pos", "is_pos_a", "n_neg", "is_neg_a", "e_mv", "leak_fa"))
        header = folder / "header.spice"
        if not header.is_file():
            raise PlotError(header, "no such header")
        words = header.read_text().split(".temp", 1)[-1].split()
        try:
            temp = float(words[0])
        except (IndexError, ValueError):
            raise PlotError(header, "no .temp") from None
        p = Params(temp_c=temp, n_pos=figs["n_pos"], is_pos=figs["is_pos_a"],
                   n_neg=figs["n_neg"], is_neg=figs["is_neg_a"], e_v=figs["e_mv"] * 1e-3,
                   leak_a=figs["leak_fa"] * 1e-15)
        for side, style in (("pos", "-"), ("neg", "--")):
            path = folder / f"model_macro_{side}.txt"
            try:
                d = read_columns(path, ["op", "ip", "vc"])
            except TesterError as e:
                raise PlotError(path, e.fault) from None
            err = [1e3 * (outp(i, p, vc) - o) for i, o, vc in zip(d["ip"], d["op"], d["vc"])]
            ax.semilogx(np.abs(d["ip"]), err, style, marker=".", label=f"{c}, {side}")
    ax.axhline(3, color="k", lw=0.5)
    ax.axhline(-3, color="k", lw=0.5)
    ax.set_xlabel("|I| (A)")
    ax.set_ylabel("outp, model - transistors (mV)")
    ax.set_title("Model against the schematic (limit +-3 mV; figures printed to 6 digits)",
                 fontsize=9)
    ax.legend(fontsize=7, ncol=3)
    ax.grid(True, which="both", lw=0.3)
    return [("model.png", fig)]


COLOURS = {"tt": "C0", "ss": "C1", "ff": "C2"}
DASHES = {"tt": "-", "ss": "--", "ff": ":"}   # where the corners' curves lie on one another


def noise(run: Path) -> list:
    """Each side's input-referred spectrum over the band; its integral is the printed irn."""
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c in CORNERS:
        folder = run / "noise" / c
        figs = figures(folder / "command.log", ("irn_neg_pa", "irn_pos_pa", "irn_pa"))
        for side, sign, style in (("pos", "+", "-"), ("neg", "-", "--")):
            path = folder / f"noise_spectrum_{side}.txt"
            d = table(path, "frequency", ["inoise_spectrum"])
            f, s = d["frequency"], d["inoise_spectrum"]
            if np.any(s <= 0):
                raise PlotError(path, "a density that is not positive")
            irn = band_rms(f, s) * 1e12
            check(path, "irn (pA)", irn, figs[f"irn_{side}_pa"], 1e-3 * figs[f"irn_{side}_pa"])
            ax.loglog(f, s * 1e15, style, color=COLOURS[c],
                      label=f"{c}, {sign}100 pA: {irn:.2f} pA rms")
    ax.axvline(NOISE_BAND_HZ[1], color="k", lw=0.8, ls=":")
    ax.text(NOISE_BAND_HZ[1] * 1.1, 0.03, "band edge 5 kHz", rotation=90, fontsize=7,
            ha="left", va="bottom", transform=ax.get_xaxis_transform())
    ax.set_xlim(0.8, 1.2e4)
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_yticks([5, 10, 20, 50])
    ax.set_xlabel("f (Hz)")
    ax.set_ylabel("input-referred noise (fA/rtHz)")
    ax.set_title("Input noise at +-100 pA, 1 GOhm cell, 5 pF at pip (row: <= 2 pA rms, "
                 "1 Hz - 5 kHz)", fontsize=9)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(True, which="both", lw=0.3)
    return [("noise.png", fig)]


def settle(run: Path) -> list:
    """The reading after +10 nA -> -10 nA: whole, and about its final value with the 5 % band."""
    fig, (ai, ar, ab) = plt.subplots(3, 1, figsize=(6, 5.4), sharex=True,
                                     gridspec_kw={"height_ratios": [1, 2, 2]})
    bands = []
    for c in CORNERS:
        folder = run / "settle" / c
        figs = figures(folder / "run.log", ("band_mv", "rfin_v", "t_us"))
        path = folder / "settle_reading.txt"
        d = table(path, "time", ["rd", "ipip"])
        keep = d["time"] <= SETTLE_STOP_S
        t, rd = d["time"][keep], d["rd"][keep]
        band = figs["band_mv"] * 1e-3
        bands.append(figs["band_mv"])
        t_us = settle_time_us(t, rd, figs["rfin_v"], band)
        check(path, "t_us", t_us, figs["t_us"], 0.5)
        x = (t - SETTLE_EDGE_S) * 1e6
        col = COLOURS[c]
        ai.plot(x, d["ipip"][keep] * 1e9, color=col)
        ar.plot(x, rd, color=col, label=c)
        ab.plot(x, (rd - figs["rfin_v"]) * 1e3, color=col,
                label=f"{c}: {figs['t_us']:.0f} us (band +-{figs['band_mv']:.2f} mV)")
        for y in (-1, 1):
            ab.axhline(y * figs["band_mv"], color=col, lw=0.6, ls="--")
        ab.axvline(figs["t_us"], color=col, lw=0.6, ls=":")
    ab.set_ylim(-5 * max(bands), 5 * max(bands))
    ai.set_ylabel("I out of\npip (nA)")
    ar.set_ylabel("reading (V)")
    ab.set_ylabel("reading - final (mV)")
    ab.set_xlabel("time from the edge's middle (us)")
    ai.set_title("Settling, +10 nA -> -10 nA in 1 us, 5 pF at pip (row: <= 300 us into the "
                 "5 % band)", fontsize=9)
    ar.legend(fontsize=7)
    ab.legend(fontsize=7)
    for a in (ai, ar, ab):
        a.grid(True, lw=0.3)
    return [("settle.png", fig)]


def bode(run: Path) -> list:
    """The clamp loop's gain T at 10 pA and 100 nA, the worse sign's (the row's), with its
    margin; the crossing read from the data is the printed one."""
    fig, axes = plt.subplots(2, 2, figsize=(7.5, 5), sharex="col")
    for col, level in enumerate(("10p", "100n")):
        am, ap = axes[0][col], axes[1][col]
        for c in CORNERS:
            folder = run / "loop" / c
            names = [f"{q}_{level}_{s}_{u}" for s in ("pos", "neg") for q, u in (("pm", "deg"),
                                                                                   ("fc", "hz"))]
            figs = figures(folder / "run.log", names + [f"pm_{level}_deg"])
            side = "pos" if figs[f"pm_{level}_pos_deg"] <= figs[f"pm_{level}_neg_deg"] else "neg"
            pm_p, fc_p = figs[f"pm_{level}_{side}_deg"], figs[f"fc_{level}_{side}_hz"]
            path = folder / f"loop_t_{level}_{side}.txt"
            d = table(path, "frequency", ["lp_mag", "lp_ph"])
            f, mag, ph = d["frequency"], d["lp_mag"], d["lp_ph"]
            if np.any(mag <= 0):
                raise PlotError(path, "a magnitude that is not positive")
            try:
                pm, fc = margin(f, mag, ph)
            except ValueError as e:
                raise PlotError(path, str(e)) from None
            check(path, "the margin (deg)", pm, pm_p, 0.05)
            check(path, "the crossover (Hz)", fc, fc_p, 1e-3 * fc_p)
            colour = COLOURS[c]
            sign = "+" if side == "pos" else "-"
            am.semilogx(f, 20 * np.log10(mag), DASHES[c], color=colour,
                        label=f"{c} ({sign}): PM {pm_p:.1f} deg at {fc_p / 1e6:.2f} MHz")
            ap.semilogx(f, ph, DASHES[c], color=colour)
            am.plot([fc], [0], "o", color=colour, ms=4)
            ap.plot([fc, fc], [-180, pm - 180], color=colour, lw=2)
            ap.plot([fc], [pm - 180], "o", color=colour, ms=4)
        am.axhline(0, color="k", lw=0.6)
        ap.axhline(-180, color="k", lw=0.6)
        current = "10 pA" if level == "10p" else "100 nA"
        am.set_title(f"Clamp loop T at {current} (worse sign), 10 pF at pip", fontsize=9)
        am.set_ylabel("|T| (dB)")
        ap.set_ylabel("phase of T (deg)")
        ap.set_xlabel("f (Hz)")
        ap.set_ylim(-200, 20)
        ap.set_yticks(range(-180, 1, 45))
        am.legend(fontsize=7)
        for a in (am, ap):
            a.grid(True, which="both", lw=0.3)
    fig.suptitle("Phase margin (bar from -180 deg at the crossover): row >= 45 deg", fontsize=9)
    return [("bode.png", fig)]


# each plot and the bench whose folder it reads: a run without that bench's folder leaves the plot
# as it was (a run of some benches, signoff sim); a bench's folder without a file is an error
PLOTS = (("conformity", transfer_and_residual), ("model", model_error), ("noise", noise),
         ("settle", settle), ("loop", bode))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    run = Path(argv[0] if argv else ROOT / "build" / "signoff" / "gralp" / "spec").resolve()
    if not run.is_dir():
        print(f"doc/plots.py: no run folder {run}", file=sys.stderr)
        return 1
    made, left = [], []
    try:
        for bench, plot in PLOTS:
            if (run / bench).is_dir():
                made += plot(run)
            else:
                left.append(bench)
    except (PlotError, conformity.PointsError, FitError) as e:
        plt.close("all")
        print(f"doc/plots.py: {e}; no plot written", file=sys.stderr)
        return 1
    if not made:
        print(f"doc/plots.py: {run} holds none of the benches {', '.join(b for b, _ in PLOTS)}",
              file=sys.stderr)
        return 1
    if left:
        print(f"no folder of {', '.join(left)} in {run}: their plots are left as they were")
    for name, fig in made:
        save(fig, name, run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
