"""Model bench: the model's positive output against the transistors', 10 pA to 100 nA, both signs.

The model's parameters come from runs made here at the corner:

    element  logel with its replica wells' junction, pip held at 1.5 V, xp = pip + V swept from
             -0.85 to +0.85 V in 1 mV steps (its wells fed 1 uA from a source of their own, as in
             the logel bench): the current into pip at V = 0 is the leakage; n and Is per
             polarity from the element's voltage at 100 pA and 10 nA (the trim's currents), by
             log interpolation of the sweep less the leakage
    offset   e = pip - vcmd of the macro at code 32, Vclamp 0, 1 nA from the current source (the
             tester's DC read)
    amp      the macro in the noise row's condition at Vclamp +100 mV (cell model 1, 5 pF),
             its operating point started from a sweep's state as the noise bench does: .noise
             of pip - vcmd (the amplifier's input noise e_n, which the clamp puts on pip) and of
             the outputs' common mode (v_cm), kept as spectra over 1 Hz - 5 kHz. (The OTA alone,
             as a follower or in the ota_ac bench's open loop, ended on false operating points
             from rest at most corners.)
    C_in     the bench's 5 pF at pip, logel's capacitance at pip with xp held (Cf, its devices
             and the replica wells' junctions, at I = 0) and the OTA's input capacitance at
             1 kHz with every other pin held at the macro's state there; Cf: logel's capacitance
             from pip to xp

and the transistors' outp comes from the macro at code 32, Vclamp 0, with the current source
swept 100 nA .. 10 pA in quarter decades, each sign. Printed: the parameters and

    outp_err_mv   worst |outp_model(I) - outp(I)| over the 34 currents (row model, max 3 mV)
    irn_pa        the model's input-referred noise over 1 Hz - 5 kHz at +-100 pA from cell
                  model 1 (Vclamp +-100 mV), the worse sign: the noise bench's condition

and writes model_params.json (the fitted parameters, for the records made from the model).

    python3 -m gralp.modelbench [--out DIR]
"""
from __future__ import annotations

import json
import math
import re
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import benchio
from .model import NoiseParams, Params, fit_polarity, input_noise, outp, thermal_voltage
from .noise import BAND_HZ, band_sweep
from .noise import state_deck as noise_state_deck
from .tester import NgspiceTester, Point, TesterError, nodeset_lines

VBATH = 1.5
FIT_CURRENTS = (100e-12, 10e-9)   # A, per polarity
EXPONENTS = np.arange(5.0, 0.99, -0.25)   # the sweep's 10^x pA: 100 nA .. 10 pA
E_POINT = Point(0.0, 32, 0, 1e-9)
CPIP = 5e-12           # F, the bench's pipette capacitance (the noise bench's)
NOISE_I = 100e-12      # A, the noise row's current, from 1 GOhm at Vclamp +-100 mV
R_CELL = 1e9           # Ohm
F_CAP = 1e3            # Hz, where the capacitances are read
PER_DECADE = 10
AMP_OP_V = 2e-3        # V, the most that pip may stand off vcmd in the amplifier's noise run
AMP_VCLAMP = 0.1       # V, the noise row's Vclamp on the side where the sweep to it converges
_SCALAR = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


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
        "Iwp vdd wellp 1u", "Rwp vdd wellp 1G",
        "* a copy for the capacitance at pip: xp held at pip's DC level, AC on pip alone",
        f"Vpc pipc 0 dc {VBATH} ac 1", f"Vxc xpc 0 {VBATH}",
        "Xc pipc xpc bodync wellpc vdd vss logel", "Xjc pipc vss junctions_logel",
        "Iwpc vdd wellpc 1u", "Rwpc vdd wellpc 1G",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "dc Vlg -0.85 0.85 0.001",
        "let vel = v(xp) - v(pip)", "let iel = i(Vpip)",
        f"wrdata {data.name} vel iel",
        f"ac lin 1 {F_CAP!r} {F_CAP!r}",
        f"let c_logel_f = abs(imag(i(vpc)))/(2*pi*{F_CAP!r})",
        f"let c_f_f = abs(imag(i(vxc)))/(2*pi*{F_CAP!r})",
        "print c_logel_f c_f_f", ".endc", ".end", ""])


def macro_deck(t: NgspiceTester, sign: int, data: Path) -> str:
    return "\n".join(t.preamble("gralp model bench: the macro's outp") + [
        f".param vclamp=0 code=32 cell=0 iin=0 isg={sign}",
        "Vsw swc 0 0", "Bsrc pcell vcmd I=isg*1e-12*pow(10,v(swc))",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"dc vsw {float(EXPONENTS[0])!r} {float(EXPONENTS[-1])!r} -0.25",
        "let op = v(outp)", "let ip = i(vipip)", "let vc = v(vcmd)",
        f"wrdata {data.name} op ip vc", ".endc", ".end", ""])


def amp_deck(t: NgspiceTester, nodeset: list[str], en: Path, cm: Path) -> str:
    """The macro in the noise row's condition at Vclamp +100 mV (cell model 1, 5 pF), started
    from its solved state: .noise of pip - vcmd (e_n: the clamp holds pip on vcmd + e_n, and
    the currents' noise reaches pip only through the loop's input impedance, some kOhm) and of
    the outputs' common mode (v_cm), each as an output density."""
    sweep = band_sweep(*BAND_HZ, PER_DECADE)
    return "\n".join(t.preamble("gralp model bench: the amplifier's noise in the clamp") + nodeset
                     + [f".param cell=1 code=32 cpip={CPIP!r} vclamp={AMP_VCLAMP!r}",
                        "Ecm cm 0 vol = '(v(outp) + v(outn))/2'",
                        "Inz pcell vcmd dc 0 ac 1",   # the analysis' input; only outputs are read
                        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                        "op", "let op_e_v = v(pip) - v(vcmd)", "print op_e_v",
                        f"noise v(pip,vcmd) inz {sweep}",
                        "setplot noise1", "let en_d = onoise_spectrum",
                        f"wrdata {en.name} en_d",
                        f"noise v(cm) inz {sweep}",
                        "setplot noise3", "let vcm_d = onoise_spectrum",
                        f"wrdata {cm.name} vcm_d", ".endc", ".end", ""])


CAP_NODES = ("vbp", "vbpc", "vbnc", "vcmfb", "fp", "fn", "xp", "xn")


def block_state(path: Path) -> dict[str, float]:
    """The macro's solved state as its blocks' node voltages, by the names the blocks' own decks
    give them (pip as the OTA's inn)."""
    v = {}
    for line in nodeset_lines(path, True):
        m = re.match(r"^\.nodeset v\(([^)]+)\)=(\S+)$", line)
        if not m:
            continue
        name = m.group(1)
        if name.startswith("xdut.xcore."):
            v[name[len("xdut.xcore."):]] = float(m.group(2))
        elif name.startswith("xdut."):
            v[name[len("xdut."):]] = float(m.group(2))
        elif name == "pip":
            v["inn"] = float(m.group(2))
    missing = [n for n in CAP_NODES + ("inn",) if n not in v]
    if missing:
        raise TesterError(path, "the macro's state holds no " + ", ".join(missing))
    return v


def ota_cap_deck(t: NgspiceTester, v: dict) -> str:
    """The OTA alone with every pin but inn held at the follower's state (no loop, so Newton
    finds it); AC on inn: the input capacitance that pip sees."""
    held = [f"V{n} {n} 0 {v[n]!r}" for n in CAP_NODES]
    return "\n".join([
        "* gralp model bench: the OTA's input capacitance",
        f'.include "{t.header}"', f'.include "{t.netlist}"', f'.include "{t.top}"',
        "Vdd vdd 0 {vdd}", f"Vcmd vcmd 0 {VBATH}", f"Vinn inn 0 dc {v['inn']!r} ac 1",
        "Xota vcmd inn xp xn fp fn vcmfb vbp vbpc vbnc vdd 0 ota"] + held + [
        ".control", "set num_threads=1",
        f"ac lin 1 {F_CAP!r} {F_CAP!r}",
        f"let c_ota_f = abs(imag(i(vinn)))/(2*pi*{F_CAP!r})",
        "print c_ota_f", ".endc", ".end", ""])


def scalar(text: str, name: str, source: str) -> float:
    """A value printed as "name = value" in a run's log, once; else TesterError."""
    got = [v for k, v in _SCALAR.findall(text) if k == name]
    if len(got) != 1:
        raise TesterError(source, f"{name} printed {len(got)} times, not once")
    try:
        x = float(got[0])
    except ValueError:
        raise TesterError(source, f"{name} is not a number: {got[0]!r}") from None
    if not math.isfinite(x):
        raise TesterError(source, f"{name} is not finite: {x!r}")
    return x


def spectrum(path: Path, name: str) -> tuple[np.ndarray, np.ndarray]:
    """A noise density over the band from a wrdata file (frequency, then the density)."""
    c = read_columns(path, ["frequency", name])
    f, d = c["frequency"], c[name]
    if not (abs(f[0] - BAND_HZ[0]) <= 0.2 * BAND_HZ[0] and abs(f[-1] - BAND_HZ[1]) <= 1e-6
            * BAND_HZ[1]):
        raise TesterError(path, f"the spectrum spans {f[0]:g} - {f[-1]:g} Hz, not the band")
    return f, d


def amplifier(t: NgspiceTester, caps: tuple[float, float]) -> NoiseParams:
    """The amplifier's noise parameters, C_in with the bench's 5 pF and logel's capacitance
    (caps: to AC ground, to xp)."""
    en, cm = t.workdir / "model_en.txt", t.workdir / "model_vcm.txt"
    state = t.workdir / "model_amp_state.ic"
    benchio.clear(t.workdir, en.name, cm.name, state.name)
    t.run(noise_state_deck(t, AMP_VCLAMP, state), "model_amp_state")
    if not state.is_file():
        raise TesterError(state, "ngspice wrote no state at the end of the sweep")
    log = t.run(amp_deck(t, nodeset_lines(state), en, cm), "model_amp")
    e = scalar(log, "op_e_v", "model_amp")
    if abs(e) > AMP_OP_V:
        raise TesterError("model_amp", f"the operating point is not the clamp's: pip - vcmd = "
                                       f"{e:.4g} V (at most {AMP_OP_V} V)")
    v = block_state(state)
    c_ota = scalar(t.run(ota_cap_deck(t, v), "model_ota_cap"), "c_ota_f", "model_ota_cap")
    f, en_d = spectrum(en, "en_d")
    f_cm, vcm_d = spectrum(cm, "vcm_d")
    if not np.allclose(f, f_cm, rtol=1e-9):
        raise TesterError(cm, "the two spectra's frequencies differ")
    return NoiseParams(c_in=CPIP + caps[0] + c_ota, c_f=caps[1], freq=tuple(map(float, f)),
                       en=tuple(map(float, en_d)), vcm=tuple(map(float, vcm_d)))


def density_at(noise_f, density, f: float) -> float:
    """A density at f, interpolated in log f."""
    return float(np.interp(math.log(f), np.log(noise_f), density))


def model_noise(p: Params, noise: NoiseParams) -> float:
    """The model's input-referred noise (A rms) in the noise row's condition, the worse sign."""
    return max(input_noise(s * NOISE_I - p.leak_a, p.n_pos if s > 0 else p.n_neg, R_CELL,
                           p.temp_c, noise, *BAND_HZ) for s in (+1, -1))


def parameters(t: NgspiceTester, temp_c: float) -> tuple[Params, tuple[float, float]]:
    """The element's law, leakage and offset; and logel's capacitances at pip (F): to AC ground
    with xp held, and to xp alone (the feedback's Cf)."""
    data = t.workdir / "model_element.txt"
    data.unlink(missing_ok=True)
    log = t.run(element_deck(t, data), "model_element")
    caps = scalar(log, "c_logel_f", "model_element"), scalar(log, "c_f_f", "model_element")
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
                  is_neg=laws[-1][1], e_v=e, leak_a=leak), caps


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


def write_params(path: Path, p: Params, noise: NoiseParams) -> None:
    """The fitted parameters as JSON, written whole (a temporary file renamed into place)."""
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps({"params": asdict(p), "noise": asdict(noise)}, indent=1) + "\n")
    tmp.replace(path)


def main(argv=None) -> int:
    args = benchio.bench_arguments("gralp.modelbench", __doc__, argv)

    def run():
        out = benchio.work_dir(args.out)
        benchio.clear(out, "model_params.json")
        temp, vdd = benchio.corner_conditions()
        t = benchio.ngspice_tester(out, args, temp=temp, vdd=vdd, override=False)
        p, caps = parameters(t, temp)
        noise = amplifier(t, caps)
        i, o, c = transistors(t)
        err, k = worst_error(p, i, o, c)
        irn = model_noise(p, noise)
        write_params(out / "model_params.json", p, noise)
        benchio.figure("n_pos", p.n_pos)
        benchio.figure("is_pos_a", p.is_pos)
        benchio.figure("n_neg", p.n_neg)
        benchio.figure("is_neg_a", p.is_neg)
        benchio.figure("e_mv", p.e_v * 1e3)
        benchio.figure("leak_fa", p.leak_a * 1e15)
        benchio.figure("worst_i_a", i[k])
        benchio.figure("c_in_pf", noise.c_in * 1e12)
        benchio.figure("c_f_pf", noise.c_f * 1e12)
        benchio.figure("en_10_nv", density_at(noise.freq, noise.en, 10.0) * 1e9)
        benchio.figure("en_1k_nv", density_at(noise.freq, noise.en, 1e3) * 1e9)
        benchio.figure("vcm_10_nv", density_at(noise.freq, noise.vcm, 10.0) * 1e9)
        benchio.figure("vcm_1k_nv", density_at(noise.freq, noise.vcm, 1e3) * 1e9)
        benchio.figure("irn_pa", irn * 1e12)
        benchio.figure("outp_err_mv", abs(err) * 1e3)

    return benchio.run_cli("gralp.modelbench", run)


if __name__ == "__main__":
    sys.exit(main())
