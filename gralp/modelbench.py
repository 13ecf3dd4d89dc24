"""Model bench: the model's positive output against the transistors', 10 pA to 100 nA, both signs.

The model's parameters come from runs made here at the corner:

    element  logel with its replica wells' junction, pip held at 1.5 V, xp = pip + V swept from
             -0.85 to +0.85 V in 1 mV steps (the followers' bodies fed by 0.5 uA sources, as in
             the logel bench): the current into pip at V = 0 is the leakage; n and Is per
             polarity from the element's voltage at 100 pA and 10 nA (the trim's currents), by
             log interpolation of the sweep less the leakage
    offset   e = pip - vcmd of the macro at code 32, Vclamp 0, 1 nA from the current source (the
             tester's DC read)

and the transistors' outp comes from the macro at code 32, Vclamp 0, with the current source
swept 100 nA .. 10 pA in quarter decades, each sign. Printed: the parameters and

    outp_err_mv   worst |outp_model(I) - outp(I)| over the 34 currents (row model, max 3 mV)

    python3 -m gralp.modelbench [--out DIR]
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from . import benchio
from .model import Params, fit_polarity, outp, thermal_voltage
from .tester import NgspiceTester, Point, TesterError

VBATH = 1.5
FIT_CURRENTS = (100e-12, 10e-9)   # A, per polarity
EXPONENTS = np.arange(5.0, 0.99, -0.25)   # the sweep's 10^x pA: 100 nA .. 10 pA
E_POINT = Point(0.0, 32, 0, 1e-9)


def read_columns(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """ngspice's wrdata file (a scale column, then the vectors, names on the first line)."""
    path = Path(path)
    if not path.is_file():
        raise TesterError(path, "ngspice wrote no data")
    lines = path.read_text().splitlines()
    if not lines:
        raise TesterError(path, "empty data file")
    head = lines[0].split()
    missing = [n for n in names if n not in head]
    if missing:
        raise TesterError(path, "no column " + ", ".join(missing))
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise TesterError(path, "a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(head):
        raise TesterError(path, "garbled table")
    if not np.all(np.isfinite(data)):
        raise TesterError(path, "a value that is not a finite number")
    return {n: data[:, head.index(n)] for n in names}


def voltage_at(v: np.ndarray, i: np.ndarray, target: float) -> float:
    """The element's voltage at the current target, by log interpolation between the two
    sweep points about it (i of target's sign, growing in magnitude along the sweep)."""
    s = np.sign(target)
    mag = s * i
    ok = mag > 0
    vv, mm = v[ok], mag[ok]
    order = np.argsort(mm)
    vv, mm = vv[order], mm[order]
    if not mm[0] < abs(target) < mm[-1]:
        raise TesterError("element sweep", f"{target:.3g} A is outside the sweep's currents")
    return float(np.interp(np.log(abs(target)), np.log(mm), vv))


def element_deck(t: NgspiceTester, data: Path) -> str:
    return "\n".join([
        "* gralp model bench: the element's law and leakage",
        f'.include "{t.header}"', f'.include "{t.netlist}"', f'.include "{t.top}"',
        "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        f"Vpip pip 0 {VBATH}", "Vlg vlg 0 0", "Exp xp 0 vol = 'v(pip) + v(vlg)'",
        "Xdut pip xp bodyn wellp vdd vss logel",
        "Xj pip vss junctions_logel",
        "Ibn bodyn 0 0.5u", "Rbn bodyn 0 1G", "Iwp vdd wellp 0.5u", "Rwp vdd wellp 1G",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "dc Vlg -0.85 0.85 0.001",
        "let vel = v(xp) - v(pip)", "let iel = i(Vpip)",
        f"wrdata {data.name} vel iel", ".endc", ".end", ""])


def macro_deck(t: NgspiceTester, sign: int, data: Path) -> str:
    return "\n".join(t.preamble("gralp model bench: the macro's outp") + [
        f".param vclamp=0 code=32 cell=0 iin=0 isg={sign}",
        "Vsw swc 0 0", "Bsrc pcell vcmd I=isg*1e-12*pow(10,v(swc))",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"dc vsw {float(EXPONENTS[0])!r} {float(EXPONENTS[-1])!r} -0.25",
        "let op = v(outp)", "let ip = i(vipip)", "let vc = v(vcmd)",
        f"wrdata {data.name} op ip vc", ".endc", ".end", ""])


def parameters(t: NgspiceTester, temp_c: float) -> Params:
    data = t.workdir / "model_element.txt"
    data.unlink(missing_ok=True)
    t.run(element_deck(t, data), "model_element")
    c = read_columns(data, ["vel", "iel"])
    v, i = c["vel"], c["iel"]
    leak = float(np.interp(0.0, v, i))
    vt = thermal_voltage(temp_c)
    laws = {}
    for s in (+1, -1):
        i1, i2 = (s * x for x in FIT_CURRENTS)
        v1, v2 = voltage_at(v, i - leak, i1), voltage_at(v, i - leak, i2)
        laws[s] = fit_polarity(i1, v1, i2, v2, vt)
    (e,) = [r.e for r in t.measure([E_POINT])]
    return Params(temp_c=temp_c, n_pos=laws[1][0], is_pos=laws[1][1], n_neg=laws[-1][0],
                  is_neg=laws[-1][1], e_v=e, leak_a=leak)


def transistors(t: NgspiceTester) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The macro's currents (A), outp (V) and vcmd (V) over both sweeps."""
    cur, out, cmd = [], [], []
    for s in (+1, -1):
        data = t.workdir / f"model_macro_{'pos' if s > 0 else 'neg'}.txt"
        data.unlink(missing_ok=True)
        t.run(macro_deck(t, s, data), f"model_macro_{'pos' if s > 0 else 'neg'}")
        c = read_columns(data, ["op", "ip", "vc"])
        if len(c["ip"]) != len(EXPONENTS):
            raise TesterError(data, f"{len(c['ip'])} points, not {len(EXPONENTS)}")
        cur.append(c["ip"])
        out.append(c["op"])
        cmd.append(c["vc"])
    return np.concatenate(cur), np.concatenate(out), np.concatenate(cmd)


def worst_error(p: Params, i: np.ndarray, out: np.ndarray, vcmd: np.ndarray) -> tuple[float, int]:
    """The largest |model - transistors| (V, signed) and its index."""
    err = np.array([outp(x, p, c) for x, c in zip(i, vcmd)]) - out
    k = benchio.worst(err)
    return float(err[k]), k


def main(argv=None) -> int:
    args = benchio.bench_arguments("gralp.modelbench", __doc__, argv)

    def run():
        out = benchio.work_dir(args.out)
        temp, vdd = benchio.corner_conditions()
        t = benchio.ngspice_tester(out, args, temp=temp, vdd=vdd, override=False)
        p = parameters(t, temp)
        i, o, c = transistors(t)
        err, k = worst_error(p, i, o, c)
        benchio.figure("n_pos", p.n_pos)
        benchio.figure("is_pos_a", p.is_pos)
        benchio.figure("n_neg", p.n_neg)
        benchio.figure("is_neg_a", p.is_neg)
        benchio.figure("e_mv", p.e_v * 1e3)
        benchio.figure("leak_fa", p.leak_a * 1e15)
        benchio.figure("worst_i_a", i[k])
        benchio.figure("outp_err_mv", abs(err) * 1e3)

    return benchio.run_cli("gralp.modelbench", run)


if __name__ == "__main__":
    sys.exit(main())
