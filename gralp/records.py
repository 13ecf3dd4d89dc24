"""Long step-protocol records on cell model 2, made from the model, with its noise drawn.

Cell model 2: a pipette R_p = 5 MOhm into R_m = 120 MOhm || C_m = 228 pF, to the bath. The clamp
holds pip at vcmd + e; its loop settles in microseconds (the settling row's 100 us at most), far
inside one sample, so the record takes pip as held. With V_p = Vclamp + e against the bath, the
membrane node follows the cell's ODE, solved exactly within each hold:

    C_m dV_m/dt = (V_p - V_m) / R_p - V_m / R_m,     I = (V_p - V_m) / R_p   (out of pip)

The feedback is the element in parallel with Cf, so the element's voltage V = xp - pip follows

    I - I_leak + i_n = I_el(V) + Cf dV/dt

integrated by backward Euler (implicit: the element's time constant Cf n VT / |I| is
microseconds at nA and milliseconds at pA; in the dead zone it integrates the current on Cf)
with SUBSTEPS steps a sample. The reading is R = outp - outn = 2 (outp - vcmd) = 2 (e + V),
decoded by the readout with n and Is per polarity from the trim's two-point fit at 100 pA and
10 nA made on the model's own outp (gralp.fit's equations; the constant e goes into Is).

The noise i_n is the model's input-referred current noise, drawn from its sources with a seeded
generator over the band (bins between BAND_HZ, none above): the element's shot noise, the cell's
thermal noise, the amplifier's e_n across everything at pip and the common-mode loop's v_cm read
through the feedback's admittance. The model's r_cell is a resistance; cell model 2 is an
admittance, which R_p sets above 1 / (2 pi R_p C_m) = 140 Hz, so here

    Y(f) = 1 / (R_p + R_m / (1 + j 2 pi f R_m C_m))
    S_i(f) = 2 q |I_el| + 4 k T Re Y + S_en |g + Y + j 2 pi f C_in|^2 + S_vcm (g^2 + (2 pi f Cf)^2)

with g = |I_el| / (n VT): the model's current_noise_psd when Y is a conductance 1 / r_cell. In
time, with each source drawn once over the record, the terms in g follow the noiseless current:

    i_n(t) = sqrt(2 q |I_el(t)|) w(t) + i_cell(t) + g(t) e_n(t) + [(Y + j w C_in) e_n](t)
             + g(t) v_cm(t) + [j w Cf v_cm](t)

The protocol: from rest at the holding level, each step of STEPS_V for HOLD_S, then HOLD_S back
at the holding level; sampled at FS_HZ. Per hold: the mean decoded current over the settled part
(from settled_s after the edge) against the true one, the rms of the decoded current there, the
model's input-referred rms over the band at that current, and where the current changes sign,
the time that the true and the decoded current take to stay within 5 % of their final values
(the decoded one from a noiseless run of the same record), and their difference, the kink.

    python3 -m gralp.records MODEL_PARAMS_JSON... --out DIR --seed N

Each JSON is a model bench's model_params.json; its folder's name names the corner. Writes
records_CORNER.csv and records_CORNER.md into DIR, each whole (a temporary file renamed); a
missing or garbled JSON stops the run before anything is written.
"""
from __future__ import annotations

import argparse
import csv
import io
import json
import math
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

from .fit import FIT_CURRENTS, FitError, fit_polarity
from .model import (ModelError, NoiseParams, Params, amplifier_psd, element_voltage, noise_from,
                    outp, params_from, thermal_voltage)
from .readout import current as decode
from .record import TrimRecord, write_atomic

HOLD_V = -0.07                                         # V, the holding level
STEPS_V = tuple(round(0.01 * k, 2) for k in range(-10, 11))   # V, -100 .. +100 mV
HOLD_S = 2.0             # s at each level: seconds, far beyond the cell's 1.09 ms
FS_HZ = 10e3             # sampling, Hz
BAND_HZ = (1.0, 5e3)     # the noise row's band; the sampling's Nyquist frequency is its top
SUBSTEPS = 10            # backward-Euler steps a sample: 10 us against ms at pA
SETTLED_S = 1.0          # the settled part of a hold starts here: twice the 0.45 s that the
                         # reading takes to cross the dead zone after a step to 0 mV (1.7 pA)
KINK_BAND = 0.05         # within 5 % of the final value
CODE = 32                # the model bench's e is the macro's at code 32
V_TOL = 1e-10            # V, the element's voltage solved to this


class RecordsError(Exception):
    """A model parameter file that is missing or can't be read, or a record that fails."""


@dataclass(frozen=True)
class Cell:
    """Cell model 2: a pipette r_p into r_m || c_m, to the bath (Ohm, Ohm, F)."""

    r_p: float = 5e6
    r_m: float = 120e6
    c_m: float = 228e-12

    @property
    def tau(self) -> float:
        """The time constant of the membrane node with pip held, s."""
        return self.c_m * self.r_p * self.r_m / (self.r_p + self.r_m)

    def steady(self, v_p: float) -> float:
        """The steady current out of pip at V_p against the bath, A."""
        return v_p / (self.r_p + self.r_m)

    def admittance(self, f):
        """Y(f) seen from pip, S."""
        f = np.asarray(f, dtype=float)
        z_m = self.r_m / (1 + 2j * math.pi * f * self.r_m * self.c_m)
        return 1 / (self.r_p + z_m)


CELL2 = Cell()


@dataclass(frozen=True)
class Protocol:
    """Steps from a holding level, each hold_s long, then hold_s back at the holding level."""

    hold_v: float = HOLD_V
    steps_v: tuple = STEPS_V
    hold_s: float = HOLD_S
    fs_hz: float = FS_HZ
    settled_s: float = SETTLED_S

    @property
    def per_hold(self) -> int:
        return int(round(self.hold_s * self.fs_hz))

    def levels(self) -> np.ndarray:
        """Vclamp of each hold, V: step, holding, step, holding, ..."""
        return np.array([v for s in self.steps_v for v in (s, self.hold_v)], dtype=float)


def load(path) -> tuple[Params, NoiseParams]:
    """The model's parameters and noise from a model bench's model_params.json."""
    path = Path(path)
    if not path.is_file():
        raise RecordsError(f"{path}: no such model parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise RecordsError(f"{path}: not valid JSON: {exc}") from None
    if not (isinstance(data, dict) and isinstance(data.get("params"), dict)
            and isinstance(data.get("noise"), dict)):
        raise RecordsError(f"{path}: not a model parameter file (no 'params' and 'noise')")
    try:
        return params_from(data["params"]), noise_from(data["noise"])
    except ModelError as exc:
        raise RecordsError(f"{path}: {exc}") from None


def model_trim(p: Params) -> TrimRecord:
    """The trim record that the two-point fit at 100 pA and 10 nA finds on the model: readings
    R = 2 (outp - vcmd) at those currents of each sign (Vclamp 0; the model's e does not move
    with Vclamp, so m = e)."""
    vt = thermal_voltage(p.temp_c)
    laws = {}
    for name, s in (("pos", +1), ("neg", -1)):
        i1, i2 = (s * i for i in FIT_CURRENTS)
        r1, r2 = (2 * (outp(i, p, 0.0) - 0.0) for i in (i1, i2))
        laws[name] = fit_polarity(s, i1, r1, i2, r2, vt)
    return TrimRecord(code=CODE, m_v=p.e_v, pos=laws["pos"], neg=laws["neg"],
                      conditions={"temp_c": p.temp_c, "source": "model"})


def cell_current(protocol: Protocol, e_v: float, cell: Cell = CELL2, substeps: int = 1
                 ) -> np.ndarray:
    """The current out of pip (A) at the end of each of substeps steps of every sample, from
    rest at the holding level: the cell's ODE solved exactly within each hold."""
    n = protocol.per_hold * substeps
    h = 1 / (protocol.fs_hz * substeps)
    decay = np.exp(-np.arange(1, n + 1) * h / cell.tau)
    v_m = cell.steady(protocol.hold_v + e_v) * cell.r_m      # at rest at the holding level
    out = []
    for level in protocol.levels():
        v_p = level + e_v
        v_inf = cell.steady(v_p) * cell.r_m
        v = v_inf + (v_m - v_inf) * decay
        out.append((v_p - v) / cell.r_p)
        v_m = float(v[-1])
    return np.concatenate(out)


def element_record(i_in: np.ndarray, h: float, p: Params, c_f: float, v0: float) -> np.ndarray:
    """The element's voltage V (V) after each step h (s) of Cf dV/dt = i_in - I_el(V), backward
    Euler from v0: each step solves Cf (V - V_prev) / h + I_el(V) = i by Newton's method kept
    within a bracket (V_prev and a bound of the static root, between which the root lies)."""
    vt = thermal_voltage(p.temp_c)
    a, ka = p.is_pos, 1 / (p.n_pos * vt)
    b, kb = p.is_neg, 1 / (p.n_neg * vt)
    c = c_f / h
    exp, log1p = math.exp, math.log1p
    out = np.empty(len(i_in))
    v = float(v0)
    for k, i in enumerate(np.asarray(i_in, dtype=float).tolist()):
        # the static root lies below n_p VT ln(1 + i / Is_p) for i > 0, above its mirror for i < 0
        hi = max(v, log1p(i / a) / ka) if i > 0 else max(v, 0.0)
        lo = min(v, -log1p(-i / b) / kb) if i < 0 else min(v, 0.0)
        x = v
        for _ in range(200):
            ea, eb = exp(x * ka), exp(-x * kb)
            f = c * (x - v) + a * (ea - 1) - b * (eb - 1) - i
            if f > 0:
                hi = x
            else:
                lo = x
            xn = x - f / (c + a * ka * ea + b * kb * eb)
            if not lo <= xn <= hi:
                xn = 0.5 * (lo + hi)
            if abs(xn - x) < V_TOL:
                x = xn
                break
            x = xn
        else:
            raise RecordsError(f"the element's step did not converge at {i:.4g} A")
        v = x
        out[k] = v
    return out


def static_voltage(i_el: float, p: Params) -> float:
    """The element's voltage at a steady current (the model's law's inverse)."""
    return element_voltage(i_el, p)


def noise_psd(f, i_el: float, n: float, temp_c: float, noise: NoiseParams,
              cell: Cell = CELL2):
    """S_i(f), A^2/Hz, input-referred, at the element's current i_el (A) on the cell."""
    f = np.asarray(f, dtype=float)
    w = 2 * math.pi * f
    g = abs(i_el) / (n * thermal_voltage(temp_c))
    y = cell.admittance(f)
    kt = Boltzmann * (temp_c + zero_Celsius)
    s_en, s_cm = amplifier_psd(f, noise)
    return (2 * elementary_charge * abs(i_el) + 4 * kt * y.real
            + s_en * np.abs(g + y + 1j * w * noise.c_in) ** 2
            + s_cm * (g ** 2 + (w * noise.c_f) ** 2))


def band_rms(i_el: float, n: float, temp_c: float, noise: NoiseParams, cell: Cell = CELL2,
             band=BAND_HZ, points: int = 4001) -> float:
    """The input-referred noise (A rms) over the band: the integral of noise_psd."""
    f = np.geomspace(*band, points)
    return math.sqrt(float(np.trapezoid(noise_psd(f, i_el, n, temp_c, noise, cell), f)))


def unit_draw(rng: np.random.Generator, n: int, fs: float, band=BAND_HZ):
    """A white draw of one-sided density 1 /Hz over the band, as n samples' rfft bins (complex),
    and the bins' frequencies. Bins outside f1 <= f < f2 are zero (the Nyquist bin too)."""
    f = np.fft.rfftfreq(n, 1 / fs)
    inside = (f >= band[0] * (1 - 1e-9)) & (f < band[1] * (1 - 1e-9))
    x = np.zeros(len(f), dtype=complex)
    m = int(inside.sum())
    # irfft of bins of variance A^2 gives samples of variance 2 A^2 / n^2 a bin: A^2 = fs n / 2
    x[inside] = math.sqrt(fs * n / 2) * (rng.standard_normal(m) + 1j * rng.standard_normal(m)) \
        / math.sqrt(2)
    return x, f, inside


def noise_record(rng: np.random.Generator, i_el: np.ndarray, n_el: np.ndarray, temp_c: float,
                 noise: NoiseParams, fs: float, cell: Cell = CELL2, band=BAND_HZ) -> np.ndarray:
    """The input-referred noise current (A) at each sample, from its sources (each drawn once
    over the record), the terms in g following i_el and n_el (the element's current and slope
    factor at each sample)."""
    n = len(i_el)
    kt = Boltzmann * (temp_c + zero_Celsius)
    g = np.abs(i_el) / (n_el * thermal_voltage(temp_c))
    shot, f, inside = unit_draw(rng, n, fs, band)
    therm, _, _ = unit_draw(rng, n, fs, band)
    en, _, _ = unit_draw(rng, n, fs, band)
    cm, _, _ = unit_draw(rng, n, fs, band)
    fi = f[inside]
    w = 2 * math.pi * fi
    y = cell.admittance(fi)
    s_en, s_cm = amplifier_psd(fi, noise)
    therm[inside] *= np.sqrt(4 * kt * y.real)
    en[inside] *= np.sqrt(s_en)
    cm[inside] *= np.sqrt(s_cm)
    en_y = np.zeros_like(en)
    en_y[inside] = en[inside] * (y + 1j * w * noise.c_in)
    cm_f = np.zeros_like(cm)
    cm_f[inside] = cm[inside] * 1j * w * noise.c_f
    t = lambda x: np.fft.irfft(x, n)
    return (np.sqrt(2 * elementary_charge * np.abs(i_el)) * t(shot) + t(therm)
            + g * t(en) + t(en_y) + g * t(cm) + t(cm_f))


@dataclass
class Record:
    """One corner's record at the samples: the true current, the decoded currents with and
    without the noise (A), the reading with the noise (V), and the trim record that decoded it."""

    protocol: Protocol
    i_true: np.ndarray
    i_dec: np.ndarray
    i_clean: np.ndarray
    reading: np.ndarray
    trim: TrimRecord

    @property
    def t(self) -> np.ndarray:
        """Time of each sample from the start, s (the end of its sample interval)."""
        return np.arange(1, len(self.i_true) + 1) / self.protocol.fs_hz


def simulate(p: Params, noise: NoiseParams, rng: np.random.Generator,
             protocol: Protocol = Protocol(), cell: Cell = CELL2,
             substeps: int = SUBSTEPS) -> Record:
    """The record at one corner: the cell's current, the element's voltage with the drawn
    noise and without it, and both readings decoded."""
    fine = cell_current(protocol, p.e_v, cell, substeps)
    i_true = fine[substeps - 1::substeps]
    i_el = i_true - p.leak_a
    n_el = np.where(i_el >= 0, p.n_pos, p.n_neg)
    i_n = noise_record(rng, i_el, n_el, p.temp_c, noise, protocol.fs_hz, cell)
    h = 1 / (protocol.fs_hz * substeps)
    v0 = static_voltage(cell.steady(protocol.hold_v + p.e_v) - p.leak_a, p)
    v_noisy = element_record(fine - p.leak_a + np.repeat(i_n, substeps), h, p, noise.c_f, v0)
    v_clean = element_record(fine - p.leak_a, h, p, noise.c_f, v0)
    trim = model_trim(p)
    reading = 2 * (p.e_v + v_noisy[substeps - 1::substeps])
    clean = 2 * (p.e_v + v_clean[substeps - 1::substeps])
    return Record(protocol, i_true, decode(reading, trim), decode(clean, trim), reading, trim)


def settling_time(x: np.ndarray, final: float, fs: float, band: float = KINK_BAND) -> float:
    """Time from the edge (s) after which x stays within band x |final| of final; x's samples
    end 1/fs, 2/fs, ... after the edge; the last exit is interpolated between samples."""
    dev = np.abs(x - final) - band * abs(final)
    out = np.flatnonzero(dev > 0)
    if len(out) == 0:
        return 0.0
    k = int(out[-1])
    if k == len(x) - 1:
        return math.inf
    frac = dev[k] / (dev[k] - dev[k + 1])
    return (k + 1 + frac) / fs


@dataclass(frozen=True)
class HoldRow:
    """One hold's figures."""

    hold: int
    kind: str            # "step" or "return"
    vclamp_v: float
    i_true_a: float
    i_dec_a: float
    err_pct: float
    err_a: float
    rms_a: float         # of the decoded current over the settled part
    irn_a: float         # the model's input-referred rms over the band at that current
    sign_change: bool
    t95_true_s: float
    t95_read_s: float

    @property
    def kink_s(self) -> float:
        return self.t95_read_s - self.t95_true_s if self.sign_change else math.nan


def holds(rec: Record, p: Params, noise: NoiseParams, cell: Cell = CELL2) -> list[HoldRow]:
    """The figures of each hold."""
    pr = rec.protocol
    m, fs = pr.per_hold, pr.fs_hz
    settled = slice(int(round(pr.settled_s * fs)) - 1, m)
    rows = []
    before = cell.steady(pr.hold_v + p.e_v)
    for j, level in enumerate(pr.levels()):
        part = slice(j * m, (j + 1) * m)
        true, dec, clean = rec.i_true[part], rec.i_dec[part], rec.i_clean[part]
        i_t, i_d = float(true[settled].mean()), float(dec[settled].mean())
        i_el = i_t - p.leak_a
        n = p.n_pos if i_el >= 0 else p.n_neg
        change = bool(np.any(np.sign(true) != np.sign(before)))
        rows.append(HoldRow(
            hold=j, kind="step" if j % 2 == 0 else "return", vclamp_v=float(level),
            i_true_a=i_t, i_dec_a=i_d, err_pct=100 * (i_d / i_t - 1), err_a=i_d - i_t,
            rms_a=float(dec[settled].std()), irn_a=band_rms(i_el, n, p.temp_c, noise, cell),
            sign_change=change,
            t95_true_s=settling_time(true, float(true[settled].mean()), fs),
            t95_read_s=settling_time(clean, float(clean[settled].mean()), fs)))
        before = float(true[-1])
    return rows


CSV_FIELDS = ("corner", "hold", "kind", "vclamp_mv", "i_true_a", "i_dec_a", "err_pct", "err_a",
              "rms_a", "irn_a", "sign_change", "t95_true_ms", "t95_read_ms", "kink_ms")


def csv_text(corner: str, rows: list[HoldRow]) -> str:
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(CSV_FIELDS)
    for r in rows:
        w.writerow([corner, r.hold, r.kind, f"{r.vclamp_v * 1e3:.0f}", f"{r.i_true_a:.6e}",
                    f"{r.i_dec_a:.6e}", f"{r.err_pct:.4f}", f"{r.err_a:.4e}", f"{r.rms_a:.4e}",
                    f"{r.irn_a:.4e}", int(r.sign_change), f"{r.t95_true_s * 1e3:.4f}",
                    f"{r.t95_read_s * 1e3:.4f}",
                    "" if math.isnan(r.kink_s) else f"{r.kink_s * 1e3:.4f}"])
    return buf.getvalue()


def _ms(x: float) -> str:
    return "-" if math.isnan(x) else f"{x * 1e3:.2f}"


def table_text(corner: str, rows: list[HoldRow], trim: TrimRecord, seed: int, source: str,
               protocol: Protocol = Protocol()) -> str:
    """A markdown table: each step's hold and the return to the holding level after it."""
    lines = [f"# Step-protocol record at {corner}, from the model",
             f"{source}; seed {seed}. Steps of {protocol.hold_s:g} s from "
             f"{protocol.hold_v * 1e3:.0f} mV and {protocol.hold_s:g} s back, sampled at "
             f"{protocol.fs_hz / 1e3:g} kHz, noise over {BAND_HZ[0]:g} Hz - "
             f"{BAND_HZ[1] / 1e3:g} kHz. Decoded with n {trim.pos.n:.4f} / {trim.neg.n:.4f}, "
             f"Is {trim.pos.is_a:.3e} / {trim.neg.is_a:.3e} A (I > 0 / I < 0), the two-point "
             f"fit on the model. Means and rms over {protocol.settled_s:g} s - "
             f"{protocol.hold_s:g} s of each hold; t95: the time to stay within 5 % of the "
             f"final value (decoded: noiseless run), where the current changes sign.", "",
             "| step, mV | I true, nA | decoded, nA | error, % | error, pA | rms decoded, pA "
             "| model rms, pA | t95 true, ms | t95 decoded, ms | kink, ms | return: error, % "
             "| return: kink, ms |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for s, r in zip(rows[0::2], rows[1::2]):
        lines.append(
            f"| {s.vclamp_v * 1e3:+.0f} | {s.i_true_a * 1e9:+.4f} | {s.i_dec_a * 1e9:+.4f} "
            f"| {s.err_pct:+.2f} | {s.err_a * 1e12:+.2f} | {s.rms_a * 1e12:.2f} "
            f"| {s.irn_a * 1e12:.2f} | {_ms(s.t95_true_s if s.sign_change else math.nan)} "
            f"| {_ms(s.t95_read_s if s.sign_change else math.nan)} | {_ms(s.kink_s)} "
            f"| {r.err_pct:+.2f} | {_ms(r.kink_s)} |")
    return "\n".join(lines) + "\n"


def corner_name(path: Path) -> str:
    """The corner: the name of the folder that holds the parameter file."""
    return Path(path).resolve().parent.name


def seeded(seed: int, corner: str) -> np.random.Generator:
    """The corner's generator: the seed and the corner's name, so that corners draw apart."""
    return np.random.default_rng([seed, zlib.crc32(corner.encode())])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m gralp.records",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("params", nargs="+", metavar="MODEL_PARAMS_JSON")
    ap.add_argument("--out", required=True, help="folder of the records")
    ap.add_argument("--seed", type=int, required=True, help="seed of the noise draws")
    args = ap.parse_args(argv)
    try:
        corners = [(corner_name(Path(x)), Path(x), *load(x)) for x in args.params]
        names = [c[0] for c in corners]
        if len(set(names)) != len(names):
            raise RecordsError(f"two parameter files in folders of one name: {names}")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        results = []
        for name, path, p, noise in corners:
            rec = simulate(p, noise, seeded(args.seed, name))
            rows = holds(rec, p, noise)
            results.append((name, path, rows, rec.trim))
            worst = max(abs(r.err_pct) for r in rows if abs(r.i_true_a) >= 10e-12)
            kinks = [r.kink_s for r in rows if r.sign_change]
            print(f"{name}: worst error at |I| >= 10 pA {worst:.2f} %, kink "
                  f"{min(kinks) * 1e3:.2f} .. {max(kinks) * 1e3:.2f} ms")
        for name, path, rows, trim in results:
            write_atomic(out / f"records_{name}.csv", csv_text(name, rows))
            write_atomic(out / f"records_{name}.md",
                         table_text(name, rows, trim, args.seed, f"Model parameters {path}"))
    except (RecordsError, FitError, ModelError, OSError) as exc:
        print(f"gralp.records: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
