# Gralp

Gralp is a hard macro for a multichannel patch-clamp recording chip on IHP SG13G2: one channel
of a voltage clamp whose feedback element is a pair of anti-parallel subthreshold transistors,
so that the whole-cell current becomes a signed logarithmic voltage and no gigaohm feedback
resistor is needed. The OTA holds the pipette node at the command Vclamp; the cell current flows
through the element between the pipette node and the OTA's positive output, so that output sits
at Vclamp plus a voltage that is the logarithm of the current; common-mode feedback mirrors it
onto the negative output, and the reading is outp - outn, signed by the current's polarity. It
ships with its production trim procedure and a model of its output and noise (gralp/, Python).
The datasheet is doc/datasheet.md.

```
                     +------------------------ logel (drawn) -------------------+
                     | MN sg13_hv_nmos 210u/0.5u  d,g=pip s=xp b=bodyn           |
                     | MP sg13_hv_pmos 700u/0.5u  d,g=pip s=xp b=wellp           |
                     | Cf 1 pF cap_cmim (Metal5 plate on xp)                     |
                     | FN, FP: followers in those wells, bodyn = pip - Vb,       |
                     |         wellp = pip + Vw (0.5 uA each from bias)          |
                     | MRa, MRb: replica of MP's drain junction, wells on pip    |
                     +-----------+---------------------------------+-----------+
                                 |                                 |
 cell --- pip -------------------+---(-) ota: folded cascode   xp -+--- Riso 100k --- outp -+
                                      ota_pair 600u/0.5u (drawn)   |                        2 pF
 vcmd (bath + Vclamp) ---------------(+) 80 uA tail            xn -+--- Riso 100k --- outn -+
                                          |  fp, fn  ^ vcmfb        cmfb: 12 MOhm rppd sense,
 trim[5:0] --- trimdac: 63 x 62.5 nA -----+          +------------- 0.7 pF bridges, 21 pF to vcmd,
 ibias 2 uA --- bias: vbp, vbpc, vbnc; follower and DAC reference currents   PMOS pair, diode
```

The reading is 2 (Vlog + e - dcm): Vlog = s n_s VT ln(|I|/Is_s) with its own n and Is for each
sign s of the current, e = pip - vcmd the pipette error, dcm the output common-mode error. The
element's wells are held by followers at a fixed distance from pip, so every junction stays
reversed and the law depends on xp - pip alone. At 70 C MP's drain junction would put ~15 pA
into pip; a replica of that junction, in wells of its own on pip and biased by bodyn, takes the
same current out (doc/notes/logel-leakage-70c.md). vcmd drives gates and the CMFB's 21 pF sense
cap, which the common-mode loop keeps at vcmd, so that it carries next to no current.

## Setting up and using a fresh machine

Two commands, from a clone (the machine needs ngspice 45 with the IHP SG13G2 kit under
$PDK_ROOT, KLayout's Python module, and the sign-off tool `signoff`, as this project's machines
have them):

    bash .ci/run      # installs what the checks use, then runs the tests: make test
    make trim         # the main job: the production trim procedure against the simulated macro

`make trim` runs the trim procedure (code search, two-point fit per polarity) on the macro's
transistors at the typical corner, prints the trim record and a few readings against the true
currents. `make test` runs the Python tests, draws the two drawn cells (`make layout`: klayout.db
scripts in layout/, GDS into build/layout/), then `signoff run` on every configuration in
signoff/ with its time, then prints signoff/pending. `make sim BENCH=noise CORNER=ss` runs one
bench at one corner while designing; `make review`, `make transient-trim` and `make crossings`
repeat the design-review runs below.

## Sign-off

The project needs the sign-off tool `signoff` (installed on the project's machines; the project
neither writes nor wraps its checks). Its last line is its verdict, and only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the one
list of what is not met or not built yet; CI prints it. Three configurations: gralp.toml (every
locked row, the project's own rows, and the circuit fault), ota_pair.toml and logel.toml (the
drawn cells, kind analog: DRC, LVS and a row on the block alone; the layout fault is in
ota_pair.toml).

## Results

Run: `.ci/run` in a clean clone of commit 308e455 (2026-12-21) with an empty HOME, 8 cores: exit
0 in 26.5 min (pytest 135 passed); `signoff run signoff/gralp.toml` took 1538 s (rows 1385 s,
the offset bench's samples 66 / 76 / 145 s on average at tt / ss / ff; the two circuit faults
153 s) and reads SIGNOFF PASS; logel.toml 11 s, SIGNOFF OPEN (tool:, below); ota_pair.toml 19 s,
SIGNOFF PASS. Every figure of the macro is from the schematic with the input pair's extracted
layout (ota_pair, drawn; its extraction is what every row simulates); logel is its schematic
(signoff/pending, tool:); the other blocks are schematics with estimated wire loads
(netlist/wires.sp). The model row compares the model (gralp/model.py, parameters from the
bench's own runs at the corner) with that schematic. Offset over 30 fixed-seed mismatch samples
a corner, all 90 measured.

| row | limit | tt (3.3 V, 27 C) | ss (3.0 V, 0 C) | ff (3.6 V, 70 C) | status |
|---|---|---|---|---|---|
| conformity, % | <= 5 | 1.08 | 1.21 | 0.64 | met |
| conformity_1p (stretch), % | <= 10 | 1000 (failing figure) | - | - | missed, printed |
| offset (trimmed, +-100 nA included), worst of 30, mV | <= 1.0 | 0.37 | 0.43 | 0.51 | met |
| offset_untrimmed (printed), sigma, mV | - | 0.67 | 0.65 | 0.69 | printed |
| noise, pA rms (1 Hz - 5 kHz) | <= 2 | 1.07 | 1.18 | 1.02 | met |
| settle, us | <= 300 | 108 | 141 | 72 | met |
| pm_10p, deg | >= 45 | 88.9 | 85.5 | 94.5 | met |
| pm_100n, deg | >= 45 | 85.6 | 82.4 | 90.8 | met |
| cmfb_pm, deg | >= 45 | 62.4 | 62.6 | 62.7 | met |
| supply, uA | <= 150 | 114.0 | - | - | met |
| function, % | <= 5 | 1.12 | - | - | met |
| protocol, % | <= 5 | 2.75 | 2.73 | 2.73 | met |
| model (model against schematic), mV | <= 3 | 0.59 | 0.90 | 0.92 | met |
| startup_settle (own), us | <= 100 | 59.3 | 58.3 | 49.8 | met |
| startup_ring (own), mV | <= 0.5 | 8e-5 | 1e-4 | 7e-5 | met |
| cm_overshoot (own), % | <= 150 | 106 | 101 | 110 | met |
| cm_settle (own), us | <= 100 | 44 | 49 | 39 | met |

That run's verdict on signoff/gralp.toml is SIGNOFF PASS: every row met at tt, ss and ff and
both circuit faults caught. signoff noted that in the conformity and loop benches an operating
point converged only by ngspice's transient fallback (the loop bench checks each of its points
and reads -180 deg for one that fails; the conformity bench's points are the sweep's after its
first). Margins a designer would watch: the offset at ff uses 51 % of its limit;
cmfb_pm is 17 deg over its limit at every corner; the noise at ss uses 59 % (it read 14-18 %
low before the band was mended, doc/notes/noise-band.md); the conformity residual is worst at
-10 pA (leakage and the fit's extrapolation).

What changed in the last two steps, and why (each with its note in doc/notes/): a replica of
MP's drain junction cancels its leakage into pip at 70 C (conformity at ff 1000 % -> 0.64 %,
protocol at ff 88.8 % -> 2.73 %); the CMFB sense network's bridged RC line no longer rings
(xn's 75 kHz ring after power-up and after every command step); the loop bench searches its
points instead of sweeping to them (pm_10p at ss -180 -> 85.5 deg); the tester reads again a
group whose transient-op fallback failed (every offset sample measured) and starts each sweep
from a solved state (the offset bench's samples 2-2.5x faster, the whole run 67 -> 26.5 min); the replica wells'
junction diodes carry the kit's capacitance (power-up transients at ss and tt had stopped);
the noise bench starts from a checked state and integrates to 5 kHz (an op from rest at
-100 mV at ss ended on a false state: 116.7 pA; the old grid ended at 4.47 kHz).

Drawn cells (signoff run of each configuration, same commit; extracted):

| cell | DRC | LVS | row | tt | ss | ff | verdict |
|---|---|---|---|---|---|---|---|
| ota_pair (66.9 x 30.6 um) | 0 | match | gm of the weaker side, mS (>= 0.5) | 0.84 | 0.89 | 0.75 | SIGNOFF PASS |
| | | | offset sigma, 30 samples, mV (<= 0.7) | 0.37 | - | - | |
| | | | offset with no mismatch, mV (+-0.5) | 0 | 0 | 0 | |
| logel (108.1 x 61.1 um) | 0 | match | net leakage into pip at I = 0, fA (+-200) | -416 | -201 | -1632 | SIGNOFF OPEN (tool:) |
| | | | the same on the schematic (signoff sim --schematic) | -50 | -35 | -8 | |

The extracted logel leaks too much because the extraction gives a diffusion net's whole area to
one device and none to the rest, which the kit's model reads as "not given"
(doc/notes/logel-extraction-junction-areas.md); the macro's rows use logel's schematic.

![ota_pair](doc/ota_pair.png)
![logel](doc/logel.png)

Planted faults: FP's body on vdd (tests/faults/fp_well_on_vdd.patch, aimed at the function
row; caught in the clean-clone run above, faults PASS); the bias block's follower sink FN at L
1.6u instead of 16u (tests/faults/fn_sink_short.patch, aimed at the model row: the element MN's
body moves in the macro but not in the model; 83 mV at tt in a patched copy, signoff sim); one drain via of the input pair on the other
side's bar (tests/faults/pair_drain_via.patch, a layout slip; the nominal offset row of
signoff/ota_pair.toml reads -6.85 mV in a patched copy, signoff sim at tt, and `signoff run
signoff/ota_pair.toml` reports it caught).

## Design-review runs

These runs are not rows; `make review`, `make transient-trim` and `make crossings` repeat them.
Figures from the runs made for this README (signoff sim, schematic with the extracted input
pair, 2026-12-21):

| run | figure | tt | ss | ff |
|---|---|---|---|---|
| benches/ota_ac.sp (DR1, DR8) | Adm with the cmfb load, dB | 75.5 | 76.4 | 74.3 |
| | gain to xp, dB | 69.5 | 70.4 | 68.3 |
| | Gcm per output, mS | 0.44 | 0.46 | 0.41 |
| | supply current of the OTA, cmfb, bias and DAC, uA | 114.0 | 112.9 | 115.2 |
| benches/logel.sp (DR2, DR10, R3) | IC at 100 nA, MN / MP | 0.77e-3 / 0.76e-3 | 0.89e-3 / 0.89e-3 | 0.68e-3 / 0.64e-3 |
| | tracking d(bodyn - pip)/dpip, d(wellp - pip)/dpip, % | -0.17 / -0.03 | -0.13 / -0.03 | -0.24 / -0.03 |
| | bodyn at Vclamp -100 mV, wellp at +100 mV, V | 0.59 / 2.41 | 0.52 / 2.49 | 0.67 / 2.32 |
| | net junction current into pip at I = 0 / +10 pA / -10 pA, fA | -50 / -50 / -50 | -35 / -35 / -35 | -9 / -9 / -9 |
| | Vb - Vw, mV | -2.1 | -13.2 | +13.6 |
| | residual at 10 pA of the cell current, + / -, % | 0.61 / -0.24 | 0.40 / -0.11 | 0.49 / -0.21 |
| benches/loop_known.sp (DR4) | known-answer margin: measured - worked by hand, deg | +0.0045 | +0.0045 | +0.0045 |

- R4, benches/powerup_state.sp at ss (from rest, supply ramped in 10 us): at -10 pA the macro
  settles to -9.97 pA, reading -0.712 V, e 0.031 mV; at -1 pA to -0.985 pA (the 1 GOhm takes
  the rest), reading -0.603 V, e 0.015 mV; the reading moves 0.5 and 2.1 uV over the last 10 %
  of the run. The state at -1 pA exists; the conformity sweep does not reach it (the stretch
  row's 1000 %).
- R7, make transient-trim at tt: the search with every point read after the tester's wait
  gives code 32 and m = -0.081164 mV, the DC search code 32 and -0.081166 mV; the fits agree to
  the fourth digit.
- R6, make crossings: doc/crossings.md (every row holds at the five crossings; the offset bench
  at ff 70 C 3.0 V was stopped after 2 samples).
- logel.sp drives the element alone with ideal sources and stands in for the follower currents
  (0.5 uA with 1 GOhm); ota_ac.sp breaks the clamp loop with a DC-only unity feedback. The
  known-answer loop is made of ideal elements (its expected margin, 39.83 deg at 1.910 MHz, is
  worked out in the deck's comments); the same probe text serves benches/loop.sp.
- Loop probe (DR4): both placements were run once, at tt, on the circuit before the common-mode
  loop was first stabilised (doc/notes/cmfb-loop-unstable.md): with the probe at the OTA's outp
  pin the clamp loop read -18 to -19 deg at ~11.9 MHz; between xp and logel's xp pin its first
  crossing read 93-96 deg near 5 MHz. The outp placement was not run again.

## Files

- netlist/: one block a file (ota_pair, ota, cmfb, logel, trimdac, bias), the top gralp.sp,
  wires.sp (the estimated wire loads between blocks) and junctions.sp (the replica wells'
  junction to the substrate, beside logel).
- layout/: ota_pair.py and logel.py, one klayout.db script a drawn cell (GDS into build/layout/,
  never committed; `--png` draws the pictures below).
- benches/: plain ngspice decks, one a row or design-review run; fixture.inc is the part every
  whole-macro bench shares (supply, bath, command, reference, trim pins, load, cell models).
- gralp/: the trim procedure (trim, fit, record, readout, tester), the model (model) and the
  benches' measurement steps (offset, function, conformity, protocol, noise, modelbench, benchio).
- signoff/: gralp.toml, ota_pair.toml, logel.toml (the configurations), gralp.limits.toml (the
  locked rows, copied unchanged), pending. review/crossings.toml: the crossings' corners.
- tests/: Python tests; tests/cases/ (inputs written here); tests/faults/ (planted faults).
- doc/design_review.rst: the design review's table; doc/notes/: design failures, cause and fix;
  doc/crossings.md: the crossings run; doc/datasheet.md with its plots (doc/plots.py, make
  plots) and the drawn cells' pictures.
