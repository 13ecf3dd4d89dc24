"""Noise bench: input-referred noise over 1 Hz - 5 kHz at +-100 pA, 5 pF at pip.

Cell model 1 at Vclamp -100 and +100 mV (100 pA through the element either way), code 32. Each
side is two ngspice runs on the bench fixture:

    state  a DC sweep of the command from Vclamp +20 mV (the element MP's side, where Newton
           converges from rest) to the side's Vclamp in 1 mV steps; ngspice writes its end state
    noise  the .noise at the reading (input: a 0 A source at pip), its operating point started
           from that state (.nodeset) and checked: pip within 2 mV of vcmd, the current within
           2 % of Vclamp / 1 GOhm, else the side fails

    irn_X_pa  sqrt of the integral of inoise_spectrum^2 over the band (X = neg, pos)
    irn_pa    the worse side (row noise, max 2 pA rms)

and each side's inoise_spectrum (A/rtHz) over the band goes to noise_spectrum_X.txt in the work
folder (ngspice's wrdata: frequency, inoise_spectrum; for the datasheet's plot, doc/plots.py).

An operating point solved from rest on the element MN's side at ss fell back to ngspice's
transient op, which ended on a false state (design review R4).

    python3 -m gralp.noise [--out DIR]
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass

from . import benchio
from .tester import NgspiceTester, TesterError, nodeset_lines

VBATH = 1.5                        # V, the fixture's bath
SIDES = (("neg", -0.1), ("pos", 0.1))   # name, Vclamp (V)
START_V = 0.02                     # V, the Vclamp at which each sweep starts
R_CELL = 1e9                       # Ohm, cell model 1
OP_E_V = 2e-3                      # V, the most that pip may stand off vcmd
OP_I_REL = 0.02                    # the most that the current may stand off Vclamp / R_CELL
BAND_HZ = (1.0, 5e3)
PER_DECADE = 20
NAMES = ("op_e_v", "op_i_a", "irn_pa", "onoise_uv", "f_lo_hz", "f_hi_hz")
_VALUE = re.compile(r"^\s*(" + "|".join(NAMES) + r")\s*=\s*(\S+)\s*$", re.MULTILINE)


@dataclass
class Side:
    """One side's checked operating point and its noise."""

    name: str
    vclamp: float
    e_v: float
    i_a: float
    irn_pa: float
    onoise_uv: float


def band_sweep(lo: float = BAND_HZ[0], hi: float = BAND_HZ[1], n: int = PER_DECADE) -> str:
    """ngspice's sweep of the band: n points a decade on a grid that lands on hi and starts at or
    just below lo (ngspice's dec sweep stops at its last grid point below its stop: "dec 20 1
    5k" ends at 4.47 kHz)."""
    steps = math.ceil(n * math.log10(hi / lo) - 1e-9)
    return f"dec {n} {hi / 10 ** (steps / n)!r} {hi!r}"


def state_deck(tester: NgspiceTester, vclamp: float, state) -> str:
    step = 0.001 if vclamp > START_V else -0.001
    return "\n".join(tester.preamble("gralp noise bench: the operating point's state") + [
        f".param cell=1 code=32 cpip=5p vclamp={START_V!r}",
        ".control", "set num_threads=1",
        f"dc vcmd {VBATH + START_V!r} {VBATH + vclamp!r} {step!r}",
        f"wrnodev {state.name}", ".endc", ".end", ""])   # relative: ngspice lower-cases it


def spectrum_name(side: str) -> str:
    """The side's spectrum file, in the work folder (lower case: ngspice lower-cases it)."""
    return f"noise_spectrum_{side}.txt"


def noise_deck(tester: NgspiceTester, vclamp: float, nodeset: list[str], spectrum: str) -> str:
    return "\n".join(tester.preamble("gralp noise bench: .noise") + nodeset + [
        "Inz pcell vcmd dc 0 ac 1",
        f".param cell=1 code=32 cpip=5p vclamp={vclamp!r}",
        ".control", "set num_threads=1", "set numdgt=10",
        "op",
        "let op_e_v = v(pip) - v(vcmd)",
        "let op_i_a = i(vipip)",
        "print op_e_v op_i_a",
        f"noise v(outp,outn) inz {band_sweep()}",
        "setplot noise1",
        "let pin = inoise_spectrum*inoise_spectrum",
        "let ipin = integ(pin)",
        "let irn_pa = sqrt(ipin[length(ipin)-1])*1e12",
        "let pout = onoise_spectrum*onoise_spectrum",
        "let ipout = integ(pout)",
        "let onoise_uv = sqrt(ipout[length(ipout)-1])*1e6",
        "let f_lo_hz = frequency[0]",
        "let f_hi_hz = frequency[length(frequency)-1]",
        "print irn_pa onoise_uv f_lo_hz f_hi_hz",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {spectrum} inoise_spectrum", ".endc", ".end", ""])   # relative, as above


def read_side(text: str, name: str, vclamp: float, source="noise deck") -> Side:
    """The side's figures from its noise run's log; a missing or garbled figure, or an
    operating point off its check, raises."""
    values = {}
    for key, value in _VALUE.findall(text):
        if key in values:
            raise TesterError(source, f"{key} printed twice")
        try:
            values[key] = float(value)
        except ValueError:
            raise TesterError(source, f"{key} is not a number: {value!r}") from None
    missing = [k for k in NAMES if k not in values]
    if missing:
        raise TesterError(source, "no value of " + ", ".join(missing))
    side = Side(name, vclamp, values["op_e_v"], values["op_i_a"], values["irn_pa"],
                values["onoise_uv"])
    lo, hi = values["f_lo_hz"], values["f_hi_hz"]
    if not (0.99 * BAND_HZ[0] <= lo <= BAND_HZ[0] * (1 + 1e-9)
            and abs(hi - BAND_HZ[1]) <= 1e-6 * BAND_HZ[1]):
        raise TesterError(source, f"the noise ran over {lo:g} - {hi:g} Hz, not the band "
                                  f"{BAND_HZ[0]:g} - {BAND_HZ[1]:g} Hz")
    i_nom = vclamp / R_CELL
    if abs(side.e_v) > OP_E_V or abs(side.i_a - i_nom) > OP_I_REL * abs(i_nom):
        raise TesterError(source, f"the operating point at Vclamp {vclamp * 1e3:+.0f} mV is not "
                                  f"the clamp's: pip - vcmd = {side.e_v:.4g} V, current "
                                  f"{side.i_a:.4g} A (expected {i_nom:.4g} A)")
    return side


def worst(sides: list[Side]) -> Side:
    """The side with the most noise (the first of equals)."""
    if not sides:
        raise ValueError("no sides")
    return max(sides, key=lambda s: s.irn_pa)


def measure(tester: NgspiceTester) -> list[Side]:
    sides = []
    for name, vclamp in SIDES:
        state = tester.workdir / f"noise_state_{name}.ic"
        state.unlink(missing_ok=True)
        tester.run(state_deck(tester, vclamp, state), f"noise_state_{name}")
        if not state.is_file():
            raise TesterError(state, "ngspice wrote no state at the end of the sweep")
        spectrum = tester.workdir / spectrum_name(name)
        spectrum.unlink(missing_ok=True)
        text = tester.run(noise_deck(tester, vclamp, nodeset_lines(state), spectrum.name),
                          f"noise_{name}")
        sides.append(read_side(text, name, vclamp, tester.workdir / f"noise_{name}.log"))
    return sides


def main(argv=None) -> int:
    args = benchio.bench_arguments("gralp.noise", __doc__, argv)

    def run():
        out = benchio.work_dir(args.out)
        temp, vdd = benchio.corner_conditions()
        sides = measure(benchio.ngspice_tester(out, args, temp=temp, vdd=vdd, override=False))
        for s in sides:
            benchio.figure(f"op_e_{s.name}_v", s.e_v)
            benchio.figure(f"op_i_{s.name}_a", s.i_a)
            benchio.figure(f"irn_{s.name}_pa", s.irn_pa)
            benchio.figure(f"onoise_{s.name}_uv", s.onoise_uv)
        w = worst(sides)
        print(f"worst side: {w.name}")
        benchio.figure("irn_pa", w.irn_pa)

    return benchio.run_cli("gralp.noise", run)


if __name__ == "__main__":
    sys.exit(main())
