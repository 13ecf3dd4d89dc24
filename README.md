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
                     | FP: follower in MP's well, wellp = pip + Vsg; DA, DB: two |
                     |     diodes of FP's size, bodyn = pip - Vsg (one offset)   |
                     | MRa, MRb: replica of MP's drain junction, wells on pip    |
                     +-----------+---------------------------------+-----------+
                                 |                                 |
 cell --- pip -------------------+---(-) ota: folded cascode   xp -+--- Riso 100k --- outp -+
                                      ota_pair 600u/0.5u (drawn)   |                        2 pF
 vcmd (bath + Vclamp) ---------------(+) 80 uA tail            xn -+--- Riso 100k --- outn -+
                                          |  fp, fn  ^ vcmfb        cmfb: 12 MOhm rppd sense,
 trim[5:0] --- trimdac: 63 x 62.5 nA -----+          +------------- 0.7 pF bridges, 21 pF to vcmd,
 ibias 2 uA --- bias: vbp, vbpc, vbnc; the wells' 1 uA and DAC reference currents   PMOS pair, diode
```

The reading is 2 (Vlog + e - dcm): Vlog = s n_s VT ln(|I|/Is_s) with its own n and Is for each
sign s of the current, e = pip - vcmd the pipette error, dcm the output common-mode error. The
element's wells are held at one fixed offset from pip, above it for MP and below it for MN (one
PMOS's Vsg, made three times by FP, DA and DB at one current), so every junction stays reversed
and the law depends on xp - pip alone. At 70 C MP's drain junction would put ~15 pA into pip; a
replica of that junction, in wells of its own on pip and reversed by the same offset, takes the
same current out (doc/notes/logel-leakage-70c.md, doc/notes/one-offset-wells.md). vcmd drives gates and the CMFB's 21 pF sense
cap, which the common-mode loop keeps at vcmd, so that it carries next to no current.

## Pins

| pin | role |
|---|---|
| vdd, vss | supply, 3.0-3.6 V |
| vcmd | command: bath (1.5 V) + Vclamp; gate loads and the CMFB's sense cap |
| pip | pipette node |
| outp, outn | the reading outp - outn (2 pF outside) |
| ibias | 2 uA reference current in; within 0.3 % over 0-70 C and the same current at the tester and in the system, since the referenced reading scales with it one for one (logref's Iref_s = ibias / 100) |
| trim0..trim5 | static offset code, 0 or vdd |
| refp, refpk, refn, refnk, refc | logref's buffered references (V_p = refp - refc, dV_p = refpk - refp, V_n = refc - refn, dV_n = refn - refnk) and their common node; DC, read by the tester and the converter; no pad on an unbuffered node |

## Setting up and using a fresh machine

Two commands, from a clone (the machine needs ngspice 45 with the IHP SG13G2 kit under
$PDK_ROOT, KLayout's Python module, and the sign-off tool `signoff`, as this project's machines
have them):

    bash .ci/run      # installs what the checks use, then runs the tests: make test
    make trim         # the main job: the production trim procedure against the simulated macro

`make trim` runs the trim procedure (code search, two-point fit per polarity with logref's
references read at the fit points) on the macro's transistors at the typical corner, prints the
trim record (format gralp-trim-2, with the references and c_s) and a few readings decoded with the
references read with them, against the true currents. `make test` runs the Python tests, draws the two drawn cells (`make layout`: klayout.db
scripts in layout/, GDS into build/layout/), then `signoff run` on every configuration in
signoff/ with its time, then prints signoff/pending. `make sim BENCH=noise CORNER=ss` runs one
bench at one corner while designing; `make review`, `make transient-trim` and `make crossings`
repeat the design-review runs below. `make temperature` (the model over 0-70 C, doc/temperature.md),
`make reading` (the reading over temperature under mismatch and with ibias off its trim value,
doc/reading.md) and `make records` (long step-protocol records from the model, doc/records.md)
are the records too long for CI; `make plots RUN=...` draws the datasheet's plots from a run folder.

## Sign-off

The project needs the sign-off tool `signoff` (installed on the project's machines; the project
neither writes nor wraps its checks). Its last line is its verdict, and only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the one
list of what is not met or not built yet; CI prints it. Three configurations: gralp.toml (every
locked row, the project's own rows, and the circuit fault), ota_pair.toml and logel.toml (the
drawn cells, kind analog: DRC, LVS and a row on the block alone; the layout fault is in
ota_pair.toml).

## Results

Run: `.ci/run` in a clean clone of commit a17df4c (2026-12-21, a mktemp folder beside a copy of
the shared folder) with an empty HOME, 8 cores: exit 0, `make test` 2703 s wall (45.1 min),
17018 s user + 245 s sys (288 CPU-minutes; pytest 199 passed); `signoff run signoff/gralp.toml`
took 2638 s wall and 16836 s user (rows 2577 s; the offset bench's samples 80 / 98 / 219 s on
average at tt / ss / ff, the longest 686 s, ff sample 18, 11919 s in all; the two circuit faults
60 s) and reads SIGNOFF PASS; logel.toml 19 s, SIGNOFF OPEN (tool:, below); ota_pair.toml 25 s,
SIGNOFF PASS. For part of the run a second job of two simulations at a time shared the machine.
The clean-clone run of d939094 (the same circuit and benches; only the tester's reference lines
and documents changed), alone on the machine: exit 0 in 42.4 min, 261 min user + 3.8 min sys
(265 CPU-minutes), SIGNOFF PASS with every row's figure the same as below. That of 0f0e4a7
(documents changed only; beside the shared folder, empty HOME, 8 cores) took 21.1 min and 134
CPU-minutes (7912 s user + 151 s sys), SIGNOFF PASS with the same figures: within the
specification's aim of 30 minutes and 150 CPU-minutes, but on a machine that ran ngspice about
twice as fast a thread (the function bench at tt, signoff sim, 24 s that day against 48-58 s
before), not on lighter benches; at the earlier runs' speed the aim is missed (signoff/pending,
ci_time; doc/notes/ci-time-dead-zone.md). No run pinned to 2 cores was made. After that run only
the documents and signoff/pending changed. Every figure of the macro is from the schematic with
the input pair's extracted layout (ota_pair, drawn; its extraction is what every row simulates);
logel is its schematic (signoff/pending, tool:). The drawn logel, with the replica's drawn
junctions given back to its extraction, still leaks several times what its schematic does
(signoff/pending, logel_drawn_leak; figures under the drawn cells' table), so the conformity,
reading, reading-over-temperature and protocol figures are the schematic's and were not measured
on the drawn cell. The other blocks are schematics with estimated wire loads (netlist/wires.sp).
The channel's own rows run on the channel alone (gralp_channel); supply and the reading over
temperature on the whole macro with logref (doc/notes/logref-in-the-macro.md). The model row
compares the model (gralp/model.py, parameters from the bench's own runs at the corner) with
that schematic. Offset over 30 fixed-seed mismatch samples a corner, all 90 measured.

| row | limit | tt (3.3 V, 27 C) | ss (3.0 V, 0 C) | ff (3.6 V, 70 C) | status |
|---|---|---|---|---|---|
| conformity, % | <= 5 | 1.10 | 1.18 | 0.54 | met |
| conformity_1p (stretch), % | <= 10 | 1000 (failing figure) | - | - | missed, printed |
| offset (trimmed, +-100 nA included), worst of 30, mV | <= 1.0 | 0.40 | 0.42 | 0.50 | met |
| offset_untrimmed (printed), sigma, mV | - | 0.70 | 0.68 | 0.72 | printed |
| noise, pA rms (1 Hz - 5 kHz) | <= 2 | 1.07 | 1.18 | 1.03 | met |
| settle, us | <= 300 | 107 | 140 | 70 | met |
| pm_10p, deg | >= 45 | 88.4 | 84.9 | 94.0 | met |
| pm_100n, deg | >= 45 | 85.2 | 81.9 | 90.4 | met |
| cmfb_pm, deg | >= 45 | 62.8 | 62.6 | 63.4 | met |
| supply (whole macro), uA | <= 150 | 118.0 | - | - | met |
| function, % | <= 5 | 1.10 | - | - | met |
| protocol, % | <= 5 | 2.74 | 2.71 | 2.72 | met |
| model (model against schematic), mV | <= 3 | 0.29 | 0.48 | 0.50 | met |
| reading_temp (own; aim 2), % | <= 5 | 1.07 | 1.20 | 0.51 | met |
| reading_temp_tt_temps (own; tt read at 0 / 37 / 70 C), % | <= 5 | 0.90 / 1.24 / 1.21 | - | - | met |
| startup_settle (own), us | <= 100 | 59.1 | 57.4 | 49.8 | met |
| startup_ring (own), mV | <= 0.5 | 1e-4 | 1.1e-4 | 6e-5 | met |
| cm_overshoot (own), % | <= 150 | 106 | 101 | 110 | met |
| cm_settle (own), us | <= 100 | 44 | 49 | 39 | met |

That run's verdict on signoff/gralp.toml is SIGNOFF PASS: every row met at tt, ss and ff and
both circuit faults caught. Margins a designer would watch: the offset at ff uses 50 % of its
limit; cmfb_pm is 17 deg over its limit at every corner; the noise at ss uses 59 %, most of it
the common-mode loop's noise on outn (the model's breakdown in doc/datasheet.md); the
conformity residual is worst at -10 pA (leakage and the fit's extrapolation); the reading over
temperature is worst at -10 pA too, 1.07 % of it there at 27 C already. The OTA's own budgets at
ff are now just under the plan's (signoff/pending, ota_budgets_ff).

What changed in this step, and why (each with its note in doc/notes/): logref is in the macro
with its five pins, and the benches of the channel's own figures run on the channel alone
(logref-in-the-macro.md); the tester reads the references, the trim fits c_s and the scale
pair's offset d_s into the record gralp-trim-2, and the readout decodes with the references
(reading-over-temperature.md, and the review of logref and the readout, doc/design_review.rst
RV3-RV6); the OTA's sinks are drawn in the CMFB diode's own finger, which holds the output common
mode over temperature (the first cut of the reading read 5.1-5.9 % at 0 and 70 C); current
runs of the tester are one log sweep (ci-time-dead-zone.md). Against the run of 0d8e479 the rows
moved within the table's rounding but for the loop margins (+0.1-0.9 deg), supply (+3.9 uA,
logref's), conformity at tt (1.10 %, was 1.08), function (1.10 %, was 1.09), noise at ff (1.03,
was 1.02) and the offset (0.40 / 0.42 / 0.50 mV, were 0.38 / 0.42 / 0.48).

Drawn cells (signoff run of each configuration, same run; extracted):

| cell | DRC | LVS | row | tt | ss | ff | verdict |
|---|---|---|---|---|---|---|---|
| ota_pair (66.9 x 30.6 um) | 0 | match | gm of the weaker side, mS (>= 0.5) | 0.84 | 0.89 | 0.75 | SIGNOFF PASS |
| | | | offset sigma, 30 samples, mV (<= 0.7) | 0.37 | - | - | |
| | | | offset with no mismatch, mV (+-0.5) | 0 | 0 | 0 | |
| logel (113.8 x 67.6 um) | 0 | match | net leakage into pip at I = 0, fA (+-200) | -418 | -707 | -1831 | SIGNOFF OPEN (tool:) |
| | | | the same on the schematic (signoff sim --schematic at 0f0e4a7) | -50.3 | -33.8 | -47.5 | |

The extracted logel reads far over its limit. The tool's part: the extraction gives 29 of the
replica's 30 fingers as = ps = 0, and the kit's sg13_hv_pmos wrapper then replaces their as, ad,
ps and pd by its default geometry (2.7 times the replica's drawn area, 3.0 times its perimeter;
signoff/pending, tool:). The design's own part is a row of its own, not met (signoff/pending,
logel_drawn_leak; doc/notes/logel-extraction-junction-areas.md): with the replica's drawn
junctions given back, the extracted cell read -373 / -110 / -429 fA at tt / ss / ff (design review
R15, the ss point from a transient-fallback operating point), which the macro's rows do not carry
(the statement before the rows' table).

![ota_pair](doc/ota_pair.png)
![logel](doc/logel.png)

Planted faults: FP's body on vdd (tests/faults/fp_well_on_vdd.patch, aimed at the function
row: 35.4 % at tt in the run above, caught); the bias block's source of the wells' current XMFP
at L 0.8u instead of 8u (tests/faults/wellp_source_short.patch, aimed at the model row: the
element MN's body moves in the macro but not in the model; 116 - 137 mV over tt, ss and ff in the
run above, caught); one drain via of the input pair on the other side's bar
(tests/faults/pair_drain_via.patch, a layout slip; the nominal offset row of
signoff/ota_pair.toml reads -6.85 mV in a patched copy, signoff sim at tt, and `signoff run
signoff/ota_pair.toml` reports it caught).

## Design-review runs

These runs are not rows; `make review`, `make transient-trim` and `make crossings` repeat them.
Figures of ota_ac from `signoff sim signoff/gralp.toml ota_ac --corner tt,ss,ff` on the circuit of
a17df4c (the OTA's sinks in 1.92u fingers; a working copy with the same netlists, schematic with
the extracted input pair, 2026-12-21), in brackets the circuit before (9cabc60); logel's from
`signoff sim signoff/gralp.toml logel --corner tt,ss,ff` on the circuit of 9cabc60; the other
runs were made on earlier circuits, as each item says:

| run | figure | tt | ss | ff |
|---|---|---|---|---|
| benches/ota_ac.sp (DR1, DR8) | Adm with the cmfb load, dB (plan >= 74) | 75.16 (75.5) | 75.98 (76.4) | 74.01 (74.3) |
| | gain to xp, dB (plan >= 68) | 69.14 (69.5) | 69.96 (70.4) | 67.99 (68.3), under |
| | Gcm per output, mS (plan >= 0.4) | 0.439 (0.44) | 0.464 (0.46) | 0.398 (0.41), under |
| | supply current of the OTA, cmfb, bias and DAC, uA | 114.0 | 112.9 | 115.2 |
| benches/logel.sp (DR2, DR10, R3, R3a) | IC at 100 nA, MN / MP | 0.77e-3 / 0.77e-3 | 0.88e-3 / 0.89e-3 | 0.67e-3 / 0.64e-3 |
| | tracking d(bodyn - pip)/dpip, d(wellp - pip)/dpip, % | -0.12 / -0.06 | -0.14 / -0.07 | -0.11 / -0.06 |
| | bodyn at Vclamp -100 mV, wellp at +100 mV, V | 0.61 / 2.39 | 0.54 / 2.46 | 0.71 / 2.29 |
| | net junction current into pip at I = 0 / +10 pA / -10 pA, fA | -47.5 / -47.5 / -47.5 | -28.7 / -28.7 / -28.7 | -46.1 / -46.2 / -46.0 |
| | Vb - Vw, mV | +0.16 | -0.10 | +0.49 |
| | residual at 10 pA of the cell current, + / -, % | 0.65 / -0.13 | 0.35 / -0.04 | 0.92 / -0.84 |
| benches/loop_known.sp (DR4) | known-answer margin: measured - closed form, deg | +0.0045 | +0.0045 | +0.0045 |

- R4, benches/powerup_state.sp at ss (schematic, run on a circuit before the one offset; from
  rest, supply ramped in 10 us): at -10 pA the macro
  settles to -9.97 pA, reading -0.712 V, e 0.031 mV; at -1 pA to -0.985 pA (the 1 GOhm takes
  the rest), reading -0.603 V, e 0.015 mV; the reading moves 0.5 and 2.1 uV over the last 10 %
  of the run. The state at -1 pA exists; the conformity sweep does not reach it (the stretch
  row's 1000 %).
- R7, make transient-trim at tt (schematic, run on a circuit before the one offset): the search
  with every point read after the tester's wait gives code 32 and m = -0.081164 mV, the DC search code 32 and -0.081166 mV; the fits agree to
  the fourth digit.
- R6, make crossings: doc/crossings.md, on this circuit (9cabc60, 51ad6f8): the six rows run
  there (conformity, pm_10p, pm_100n, cmfb_pm, startup_settle, startup_ring) hold at the five
  crossings, the other rows were not run there (the start-up bench's stop at ff 0 C 3.0 V was the solver's, mended by
  0.1 us steps); the offset bench at ff 70 C 3.0 V over 30 samples reads a worst of 0.474 mV,
  every sample measured.
- logel.sp drives the element alone with ideal sources and stands in for the wells' current
  (1 uA with 1 GOhm); ota_ac.sp breaks the clamp loop with a DC-only unity feedback (its
  operating point checked here: xp within 45 uV of vcmd at each corner, no transient fallback;
  the same topology, written out in the model bench's own deck, ended on false operating points,
  doc/notes/model-bench-follower-state-ss.md). The
  known-answer loop is made of ideal elements (its expected margin, 39.83 deg at 1.910 MHz, is
  worked out in the deck's comments); the same probe text serves benches/loop.sp.
- Loop probe (DR4): both placements were run once, at tt, on the circuit before the common-mode
  loop was first stabilised (doc/notes/cmfb-loop-unstable.md): with the probe at the OTA's outp
  pin the clamp loop read -18 to -19 deg at ~11.9 MHz; between xp and logel's xp pin its first
  crossing read 93-96 deg near 5 MHz. The outp placement was not run again.

## logref and the reading over temperature

netlist/logref.sp is the plan's ratiometric log (architecture, "Reading over temperature"): per
polarity, copies of the element's own finger in wells from logel's one offset, at Iref and
K Iref from ibias, buffered on die and read against their common node refc. It sits in the macro
beside the channel (netlist/gralp.sp) with its five pins; the benches of the channel's own
figures run on gralp_channel, the channel without it, which is the same circuit at DC
(doc/notes/logref-in-the-macro.md). Designed numbers (gralp/references.py): K = 30; M_p = 1/2
(144 of MP's fingers), M_n = 1/20 (20 MNs); Iref_p = Iref_n = ibias / 100; V_p = refp - refc,
dV_p = refpk - refp, V_n = refc - refn, dV_n = refn - refnk. The P copies run at MP's density at
10 nA and 300 nA (by the kit's junction table their source junction would leak ~1 % at 1 nA at
70 C), the N copies at MN's at 1 nA and 30 nA.

The readout (gralp/readout.py) decodes a reading with the references read with it:
ln(|I| / Iref_s) = ln K (|R| / 2 - V_s - c_s) / (dV_s - d_s) + ln M_s. The production trim at
27 C and 3.3 V reads the references at its two fit points (100 pA and 10 nA of each sign) and fits
c_s and the scale pair's offset d_s, which go into the trim record (format gralp-trim-2; an older
record is refused). The rows reading_temp (every corner at its own conditions) and
reading_temp_tt_temps (tt read at 0, 37 and 70 C) judge the reading after that one trim
(gralp/reading_temp.py); their figures are in the results above, and over 10 mismatch samples
at ss and ff (at most 1.19 % and 2.12 %) and with ibias 0.3 % off (one for one) in
doc/reading.md. What it took is in
doc/notes/reading-over-temperature.md: the first cut read 5.1-5.9 % at 0 and 70 C, from the
output common mode's drift through the OTA's sinks against the CMFB's diode, now drawn in like
fingers.

Figures of benches/logref.sp, `signoff sim signoff/gralp.toml logref --corner tt,ss,ff -j 2
--out build/sim/logref` (schematic, dfad96e); the mismatch lines from the same bench with
`--samples 30` (fixed seeds, every sample measured):

| figure | tt (3.3 V, 27 C) | ss (3.0 V, 0 C) | ff (3.6 V, 70 C) |
|---|---|---|---|
| V_p / dV_p, mV | 423.85 / 87.835 | 530.99 / 79.974 | 284.49 / 100.27 |
| V_n / dV_n, mV | 359.24 / 90.818 | 463.08 / 83.060 | 225.41 / 103.07 |
| n_p / n_n (dV_s / (VT ln K)) | 0.9984 / 1.0324 | 0.9989 / 1.0375 | 0.9969 / 1.0248 |
| copies' currents against ibias / 100 and 30 ibias / 100, Iref_p, K Iref_p, Iref_n, K Iref_n, % | +1.45, +1.45, +1.50, +1.47 | +1.51, +1.51, +1.56, +1.54 | +1.54, +1.44, +1.51, +1.48 |
| the pairs' ratio against K, P / N, % | -0.002 / -0.021 | -0.002 / -0.018 | -0.092 / -0.033 |
| net junction leakage of each copy's node, % of its current (Iref_p, K Iref_p, Iref_n, K Iref_n) | 0.0007, 0.00002, 0.0042, 0.0001 | < 0.0001, < 0.0001, 0.0017, 0.00005 | 0.094, 0.0033, 0.015, 0.0005 |
| buffers against refc's, refp, refpk, refn, refnk, mV | -0.040, -0.049, +0.037, +0.048 | -0.057, -0.069, +0.045, +0.053 | -0.034, -0.045, +0.030, +0.045 |
| supply current of logref, uA | 3.93 | 3.91 | 3.95 |
| headroom of refpk's buffer source / bodyr, V | 1.03 / 0.43 | 0.38 / 0.52 | 1.80 / 0.32 |
| mismatch: dV_p sigma, worst sample from nominal, % of dV_p | 0.30, 0.97 | 0.30, 0.97 | 0.28, 0.93 |
| mismatch: dV_n sigma, worst sample from nominal, % of dV_n | 0.45, 1.21 | 0.44, 1.16 | 0.44, 1.18 |
| mismatch: Iref_p against ibias / 100, least .. greatest, % | -2.1 .. +4.6 | -2.2 .. +4.8 | -1.8 .. +4.5 |

Against the plan's budget: the copies' leakage at 70 C is under 0.2 % (0.094 % at ff, half of
it); the nominal ratio residual is 1.5 % (<= 2.5 %), under mismatch up to 5.0 %, most of it the
bias block's 2u/4u diode against logref's mirror (sigma 1.6 %); the buffers' nominal offsets
are within 0.13 mV of each other, and the pairs' part of them (pk less p) is 0.01 mV. The scale
pair's offset is over its 0.9 % under mismatch (doc/notes/logref-scale-pair-offset.md: the
kit's L mismatch a copy segment, the copies' and the buffers' Vt). Over 3.0-3.6 V at tt
(`--corner tt --at vdd=3.0,3.6`) the copies' currents move 0.04 % and dV_s 3 uV. Gate area (the
sum of W L over the netlist) ~0.035 mm^2, half of it the mirrors' unit-count groups.

## Files

- netlist/: one block a file (ota_pair, ota, cmfb, logel, trimdac, bias, logref), the top gralp.sp,
  wires.sp (the estimated wire loads between blocks) and junctions.sp (the replica wells'
  junction to the substrate, beside logel).
- layout/: ota_pair.py and logel.py, one klayout.db script a drawn cell (GDS into build/layout/,
  never committed; `--png` draws the pictures below).
- benches/: plain ngspice decks, one a row or design-review run; fixture.inc is the part every
  whole-macro bench shares (supply, bath, command, reference, trim pins, load, cell models, the
  references' load), on which each deck instantiates the whole macro (gralp) or the channel
  alone (gralp_channel).
- gralp/: the trim procedure (trim, fit, record, readout with the references, references: logref's
  designed numbers, tester), the model (model) with its records (temperature, records), and the
  benches' measurement steps (offset, function, reading_temp, conformity, protocol, noise,
  modelbench, benchio).
- signoff/: gralp.toml, ota_pair.toml, logel.toml (the configurations), gralp.limits.toml (the
  locked rows, copied unchanged), pending. review/crossings.toml: the crossings' corners;
  review/temperature.toml: the temperature record's corners.
- tests/: Python tests; tests/cases/ (inputs written here); tests/faults/ (planted faults).
- doc/design_review.rst: the design review's table; doc/notes/: design failures, cause and fix;
  doc/crossings.md: the crossings run; doc/reading.md: the reading over temperature under
  mismatch and ibias; doc/temperature.md (generated by make temperature) and doc/records.md: the
  model's records; doc/datasheet.md with its plots (doc/plots.py, make
  plots; doc/records_plot.py) and the drawn cells' pictures.
