# Gralp

Gralp is a hard macro for a multichannel patch-clamp recording chip on IHP SG13G2: one channel
of a voltage clamp whose feedback element is a pair of anti-parallel subthreshold transistors,
so that the whole-cell current becomes a signed logarithmic voltage and no gigaohm feedback
resistor is needed. The OTA holds the pipette node at the command Vclamp; the cell current flows
through the element between the pipette node and the OTA's positive output, so that output sits
at Vclamp plus a voltage that is the logarithm of the current; common-mode feedback mirrors it
onto the negative output, and the reading is outp - outn, signed by the current's polarity. It
ships with its production trim procedure (gralp/, Python).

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

Every figure below is from the schematic (hand-written netlists with the kit's devices,
estimated wire loads in netlist/wires.sp), simulated in ngspice 45 with the kit's models. None
is from an extracted layout (no block is drawn yet) or from the model (not built yet). The run
that made them is named in the last column.

Run: `signoff run signoff/gralp.toml` from `.ci/run` in a clean clone of commit bb2565d
(2026-12-20), schematic at every corner; offset over 30 fixed-seed mismatch samples a corner.

| row | limit | tt (3.3 V, 27 C) | ss (3.0 V, 0 C) | ff (3.6 V, 70 C) | status |
|---|---|---|---|---|---|
| conformity, % | <= 5 | 1.07 | 0.36 | 1000 (failing figure) | pending: ff leakage |
| conformity_1p (stretch), % | <= 10 | 1000 (failing figure) | - | - | missed, printed |
| offset (trimmed, +-100 nA included), mV | <= 1.0 | 0.38 (30 of 30) | 0.49 (28 of 30) | 0.61 (30 of 30) | pending: 2 ss samples not measured |
| offset_untrimmed (printed), sigma, mV | - | 1.05 | 0.92 (28) | 1.18 | printed |
| noise, pA rms | <= 2 | 0.76 | 0.77 | 0.79 | met |
| settle, us | <= 300 | 108 | 141 | 72 | met |
| pm_10p, deg | >= 45 | 87.7 | -180 (failing figure) | 94.0 | pending: ss operating point |
| pm_100n, deg | >= 45 | 86.4 | 82.4 | 92.5 | met |
| cmfb_pm, deg | >= 45 | 54.3 | 53.3 | 55.9 | met |
| supply, uA | <= 150 | 114.0 | - | - | met |
| function, % | <= 5 | 1.06 | - | - | met |
| protocol, % | <= 5 | 2.76 | 2.67 | 88.8 | pending: ff leakage |
| model, mV | <= 3 | - | - | - | pending: not built |

Margins a designer would watch: cmfb_pm is met by 8-11 deg; the offset at ff uses 61% of its
limit, most of it the +-100 nA error (I/gm and 2 Vlog/Adm). Every failing figure above is
explained in signoff/pending and doc/notes/. That run's verdict was SIGNOFF FAIL, as these rows
were not yet listed; with them in signoff/pending, the next clean-clone run of .ci/run (commit
bb309f4, the same circuits, benches and code) gave the same figures and SIGNOFF OPEN, with the
planted fault caught (the function row read 35.5 % at tt with FP's body on vdd). Only SIGNOFF
PASS is signed off.

## Design-review runs

These runs are not rows; `make review` repeats them (signoff sim at tt, ss and ff; schematic).
Figures from the run made for this README:

| run | figure | tt | ss | ff |
|---|---|---|---|---|
| benches/ota_ac.sp (DR1, DR8) | Adm with the cmfb load, dB | 75.5 | 76.4 | 74.4 |
| | gain to xp, dB | 69.5 | 70.4 | 68.3 |
| | Gcm per output, mS | 0.44 | 0.46 | 0.41 |
| | supply current of the OTA, cmfb, bias and DAC, uA | 114.0 | 112.9 | 115.2 |
| benches/logel.sp (DR2, DR10) | IC at 100 nA, MN / MP | 0.77e-3 / 0.76e-3 | 0.89e-3 / 0.89e-3 | 0.68e-3 / 0.64e-3 |
| | tracking d(bodyn - pip)/dpip, d(wellp - pip)/dpip, % | -0.17 / -0.03 | -0.13 / -0.03 | -0.24 / -0.03 |
| | bodyn at Vclamp -100 mV, wellp at +100 mV, V | 0.59 / 2.41 | 0.52 / 2.49 | 0.67 / 2.32 |
| | leakage into pip at I = 0, fA | 80 | -23 | 14861 |
| benches/loop_known.sp (DR4) | known-answer margin: measured - worked by hand, deg | +0.0045 | +0.0045 | +0.0045 |

logel.sp drives the element alone with ideal sources and stands in for the follower currents
(0.5 uA with 1 GOhm); ota_ac.sp breaks the clamp loop with a DC-only unity feedback. The
known-answer loop is made of ideal elements (its expected margin, 39.83 deg at 1.910 MHz, is
worked out in the deck's comments); the same probe text serves benches/loop.sp.

Loop probe (DR4): both placements were run once, at tt, on the circuit before the common-mode
loop was stabilised (doc/notes/cmfb-loop-unstable.md): with the probe at the OTA's outp pin
(which also cuts the common-mode loop) the clamp loop read -18 to -19 deg at ~11.9 MHz; with the
probe between xp and logel's xp pin, its first crossing read 93-96 deg near 5 MHz and the
common-mode loop's resonance showed through at 12 MHz. The outp placement was not run again
after the fix.

## Files

- netlist/: one block a file (ota_pair, ota, cmfb, logel, trimdac, bias), the top gralp.sp,
  wires.sp (the estimated wire loads between blocks) and junctions.sp (the replica wells'
  junction to the substrate, beside logel).
- layout/: ota_pair.py and logel.py, one klayout.db script a drawn cell (GDS into build/layout/,
  never committed; `--png` draws the pictures below).
- benches/: plain ngspice decks, one a row or design-review run; fixture.inc is the part every
  whole-macro bench shares (supply, bath, command, reference, trim pins, load, cell models).
- gralp/: the trim procedure (trim, fit, record, readout, tester) and the benches' measurement
  steps (offset, function, conformity, protocol, benchio).
- signoff/: gralp.toml, ota_pair.toml, logel.toml (the configurations), gralp.limits.toml (the
  locked rows, copied unchanged), pending. review/crossings.toml: the crossings' corners.
- tests/: Python tests; tests/cases/ (inputs written here); tests/faults/ (planted faults).
- doc/design_review.rst: the design review's table; doc/notes/: design failures, cause and fix;
  doc/crossings.md: the crossings run; doc/*.png: the drawn cells.
