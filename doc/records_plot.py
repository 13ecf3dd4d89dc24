"""The plot of one corner's step-protocol record from the model (doc/records.png).

    python3 doc/records_plot.py MODEL_PARAMS_JSON --seed N     (make records)

Runs the corner's record again (gralp.records, the same seed: the same draws) and draws the
decoded current against time over the steps to -40, -10, +10 and +40 mV, a zoom of the sign
change after the step to -20 mV, and the reading's crossing of the dead zone after the step to
0 mV. The PNG carries a tEXt chunk that says it is generated, by what and from which file.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gralp import records  # noqa: E402
from plots import stamp  # noqa: E402  (doc/, this script's folder)

OUT = ROOT / "doc" / "records.png"
SHOWN_MV = (-40, -10, 10, 40)     # steps drawn whole
ZOOM_MV, ZOOM_S = -20, 0.02       # the sign change drawn in its first 20 ms
SLOW_MV, SLOW_S = 0, 0.8          # the dead zone crossed at the pA that e leaves on the cell


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 doc/records_plot.py",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("params")
    ap.add_argument("--seed", type=int, required=True)
    args = ap.parse_args(argv)
    try:
        p, noise = records.load(args.params)
    except records.RecordsError as exc:
        print(f"records_plot: error: {exc}", file=sys.stderr)
        return 1
    corner = records.corner_name(Path(args.params))
    pr = records.Protocol()
    rec = records.simulate(p, noise, records.seeded(args.seed, corner), pr)
    m, fs = pr.per_hold, pr.fs_hz
    steps_mv = [round(v * 1e3) for v in pr.steps_v]

    def hold(mv: int, k: int = 0) -> slice:
        """The step to mv (k = 0) or the return after it (k = 1)."""
        j = 2 * steps_mv.index(mv) + k
        return slice(j * m, (j + 1) * m)

    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=(6.6, 6.2))
    t0 = 0.0
    for mv in SHOWN_MV:
        for k in (0, 1):
            s = hold(mv, k)
            t = t0 + np.arange(1, m + 1) / fs
            a1.plot(t, rec.i_dec[s] * 1e9, color="C0", lw=0.3, rasterized=True)
            a1.plot(t, rec.i_true[s] * 1e9, color="k", lw=0.8, ls="--")
            t0 += m / fs
        a1.annotate(f"{mv:+d} mV", (t0 - 2 * m / fs + 0.3, 0.6), fontsize=7)
    a1.set_ylim(-0.8, 0.8)
    a1.set_xlabel("time (s), steps of 2 s from -70 mV and 2 s back")
    a1.set_ylabel("current (nA)")
    a1.set_title(f"Decoded current (blue, noise drawn, seed {args.seed}) and the cell's (dashed), "
                 f"{corner}", fontsize=9)
    n = int(ZOOM_S * fs)
    s = hold(ZOOM_MV)
    t = np.arange(1, n + 1) / fs * 1e3
    a2.plot(t, rec.i_true[s][:n] * 1e12, "k--", lw=0.9, label="cell")
    a2.plot(t, rec.i_clean[s][:n] * 1e12, color="C1", lw=1.2, label="decoded, no noise")
    a2.plot(t, rec.i_dec[s][:n] * 1e12, color="C0", lw=0.5, label="decoded")
    a2.set_ylim(-300, 300)
    a2.set_xlabel(f"time after the step to {ZOOM_MV} mV (ms)")
    a2.set_ylabel("current (pA)")
    a2.legend(fontsize=7)
    n = int(SLOW_S * fs)
    s = hold(SLOW_MV)
    t = np.arange(1, n + 1) / fs
    a3.plot(t, rec.i_true[s][:n] * 1e12, "k--", lw=0.9, label="cell")
    a3.plot(t, rec.i_clean[s][:n] * 1e12, color="C1", lw=1.2, label="decoded, no noise")
    a3.set_ylim(-4, 4)
    i_end = abs(rec.i_true[s][n - 1]) * 1e12
    a3.set_xlabel(f"time after the step to {SLOW_MV} mV (s): the dead zone crossed at "
                  f"{i_end:.1f} pA")
    a3.set_ylabel("current (pA)")
    a3.legend(fontsize=7)
    for a in (a1, a2, a3):
        a.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(OUT, dpi=90)
    plt.close(fig)
    stamp(OUT, args.params, "doc/records_plot.py (model)")
    print(f"wrote {OUT.relative_to(ROOT)} ({OUT.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
