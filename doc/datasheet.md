# Gralp datasheet
One channel of a log-feedback voltage clamp for a multichannel patch-clamp chip, IHP SG13G2.

## What it is
Gralp holds a pipette at a commanded voltage and reads the whole-cell current as a signed
logarithmic voltage. Its feedback is a pair of anti-parallel subthreshold transistors (MP for a
current out of the pipette, MN for one into it), each with its body held a fixed offset from the
pipette (one PMOS follower's Vsg, above for MP and below for MN), so the reading outp - outn is
2 n VT ln(|I| / Is) per polarity with no gigaohm resistor. A 6-bit trim
DAC in the amplifier's folding nodes nulls the pipette offset; a production trim procedure
(gralp/trim.py) finds the code and fits n and Is per polarity, and a readout (gralp/readout.py)
turns a reading back into a current. Beside the channel, logref holds copies of the element's
finger per polarity at ibias / 100 and 30 ibias / 100 and brings their voltages out buffered
(refp, refpk, refn, refnk against refc): the readout decodes each reading with the references
read with it, ln(|I| / Iref_s) = ln K (|R| / 2 - V_s - c_s) / (dV_s - d_s) + ln M_s (K = 30,
M_p = 1/2, M_n = 1/20), with c_s and d_s fitted at the one trim at 27 C, so the reading holds
over 0-70 C. It has no logic.

## Pins
| pin | direction | what |
|---|---|---|
| vdd, vss | supply | 3.0-3.6 V |
| ibias | in | 2 uA reference current, within 0.3 % over 0-70 C and the same current at the tester and in the system: the referenced reading scales with it one for one (logref's Iref_s = ibias / 100) |
| vcmd | in | command: bath + Vclamp |
| pip | in/out | pipette node |
| outp, outn | out | the reading outp - outn (2 pF load outside) |
| trim0..trim5 | in | static offset code, 0 or vdd |
| refp, refpk | out | logref's P references, buffered: V_p = refp - refc (a copy of MP's finger at Iref_p), dV_p = refpk - refp (the copy at 30 Iref_p); DC, read by the tester and the converter (1.1 pF each in the benches) |
| refn, refnk | out | the N references: V_n = refc - refn, dV_n = refn - refnk |
| refc | out | the references' common node, buffered, against which all four are read |

## Operating conditions
Supply 3.0-3.6 V, 0-70 C; bath 1.5 V; Vclamp -100 .. +100 mV; cell current 10 pA .. 100 nA either
sign; 5 pF at the pipette (10 pF for the stability rows); trim at 27 C and 3.3 V.

## Results
Source: the clean-clone `.ci/run` of commit a17df4c (signoff run signoff/gralp.toml, SIGNOFF
PASS), schematic with the input pair's extracted layout; logel's schematic. logel's extraction
overstates the replica's junctions (signoff/pending, tool:), and with them put right the drawn
cell still leaks several times what its schematic does into pip at I = 0: -373 / -110 / -429 fA
at tt / ss / ff (extracted, the design review's run for R15, its ss point from a
transient-fallback operating point; signoff/pending, logel_drawn_leak) against -50.3 / -33.8 /
-47.5 fA (schematic, signoff sim of logel_leak at 0f0e4a7), limit +-200 fA. So the conformity,
reading, reading-over-temperature and protocol figures below are the schematic's and were not
measured on the drawn cell. The noise, settle and Bode plots and the model's noise figures below
are from the earlier run of 51ad6f8, on the circuit before logref and before the OTA's sinks
went to the CMFB diode's finger (not regenerated: signoff/pending, doc_run_commits). The model
row compares the model (gralp/model.py) with that schematic. tt 3.3 V 27 C, ss 3.0 V 0 C, ff
3.6 V 70 C.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| conformity 10 pA - 100 nA, % | <= 5 | 1.10 | 1.18 | 0.54 | schematic |
| offset after the 27 C trim, worst of 30 samples, mV | <= 1.0 | 0.40 | 0.42 | 0.50 | schematic, mismatch |
| untrimmed offset sigma, mV | printed | 0.70 | 0.68 | 0.72 | schematic, mismatch |
| input noise 1 Hz - 5 kHz at 100 pA, 5 pF, pA rms | <= 2 | 1.07 | 1.18 | 1.03 | schematic (.noise) |
| the same from the model (run of 51ad6f8) | - | 1.13 | 1.26 | 1.04 | model (its bench) |
| settling after +10 nA -> -10 nA, us | <= 300 | 107 | 140 | 70 | schematic |
| clamp-loop margin at 10 pA, deg | >= 45 | 88.4 | 84.9 | 94.0 | schematic |
| clamp-loop margin at 100 nA, deg | >= 45 | 85.2 | 81.9 | 90.4 | schematic |
| common-mode loop margin, deg | >= 45 | 62.8 | 62.6 | 63.4 | schematic |
| supply current with logref, uA | <= 150 | 118.0 | - | - | schematic |
| trimmed reading against the true current, % | <= 5 | 1.10 | - | - | schematic |
| protocol on cell model 2, % | <= 5 | 2.74 | 2.71 | 2.72 | schematic |
| model's outp against the transistors, mV | <= 3 | 0.29 | 0.48 | 0.50 | model vs schematic |
| reading over temperature after the one 27 C trim, decoded with the references (own row, aim 2 %), % | <= 5 | 1.07 | 1.20 | 0.51 | schematic |
| the same at tt read at 0 / 37 / 70 C, % | <= 5 | 0.90 / 1.24 / 1.21 | - | - | schematic |
| start-up settling (own row), us | <= 100 | 59.1 | 57.4 | 49.8 | schematic |
| common-mode step overshoot (own row), % | <= 150 | 106 | 101 | 110 | schematic |

With ibias 0.3 % above or below the trim's (its tolerance), every reading's magnitude moves by
0.27-0.35 % the other way, one for one (benches reading_ibias_hi and reading_ibias_lo at tt,
signoff sim, schematic, the circuit of 7072b0f before the sinks' change). Not run: the reading
over temperature under mismatch (signoff/pending, reading_temp_mismatch).

The stretch row at 1 pA prints 1000 % (the conformity sweep lands on a false state there; the
state itself is reached from power-up, benches/powerup_state.sp). The crossings (ss 70 C, ff 0 C
and 70 C at 3.0 V, passives opposite) are in doc/crossings.md.

## Trim procedure
`make trim` runs it against the simulated macro at tt: a binary search of the code on the sign of
m = (e(+100 mV) + e(-100 mV)) / 2 on cell model 1, the best of the bracket and its neighbours, then
a two-point fit per polarity at 100 pA and 10 nA at Vclamp 0, with logref's references read at
those two points. It writes the trim record (trim.json, format gralp-trim-2: code, m, n, n VT and
Is per polarity, and per polarity the referenced law: the designed K, ln M_s and Iref_s, the
fitted c_s and d_s, and V_s and dV_s as read at the fit points; the conditions and every searched
code); a record of an older format is refused. The record of reading_temp at tt in the run
above: code 32; c_p -2.70 mV, c_n +1.13 mV, d_p +0.13 mV, d_n +0.07 mV. At the trim's temperature a reading R decodes as
|I| = Is exp(|R| / (2 n VT)) of the polarity of R; at any temperature, with the references read
with it, as |I| = Iref_s exp(ln K (|R| / 2 - V_s - c_s) / (dV_s - d_s) + ln M_s). The readout
refuses a reading or references it cannot trust (not numbers, beyond the law's range, or not the
trim's references over a die's 0-70 C).

## Model
gralp/model.py holds the clamp's equations with physical parameters: the element's law
I = Is_p (exp(V / n_p VT) - 1) - Is_n (exp(-V / n_n VT) - 1) with its dead zone, the pipette
offset e, the net leakage into pip, outp = vcmd + e + V(I - I_leak), and the input-referred noise

    S_i(f) = 2 q |I| + 4 kT / R_cell + S_en(f) ((g + 1/R_cell)^2 + (2 pi f C_in)^2)
             + S_vcm(f) (g^2 + (2 pi f Cf)^2),        g = |I| / (n VT)

with e_n the amplifier's input noise (on pip, across everything there) and v_cm the common-mode
loop's noise, which the clamp leaves on outn and so in the reading. The model bench (row model)
takes every parameter from runs it makes at the corner: n, Is and the leakage from a sweep of the
element, C_in and Cf from its AC there, e from the macro at one point, e_n and v_cm as spectra
from the macro's .noise in the noise row's condition, and the OTA's input capacitance at that
state. Its figures in the run above (model bench, schematic):

| parameter | tt | ss | ff |
|---|---|---|---|
| n, I > 0 / I < 0 | 0.9972 / 1.0321 | 0.9978 / 1.0373 | 0.9944 / 1.0242 |
| Is, I > 0 / I < 0, A | 7.5e-16 / 1.5e-15 | 1.5e-18 / 5.9e-18 | 6.6e-13 / 6.0e-13 |
| e at code 32, mV | -0.205 | -0.224 | -0.174 |
| net leakage into pip, fA | -54.0 | -33.8 | -51.1 |
| C_in / Cf, pF | 6.70 / 1.32 | 6.78 / 1.42 | 6.61 / 1.22 |
| e_n at 10 Hz / 1 kHz, nV/rtHz | 754 / 65 | 731 / 62 | 801 / 70 |
| v_cm at 10 Hz / 1 kHz, nV/rtHz | 2640 / 463 | 2532 / 474 | 2837 / 466 |
| noise over 1 Hz - 5 kHz at +-100 pA, pA rms (.noise: 1.07 / 1.18 / 1.02) | 1.13 | 1.26 | 1.04 |
| outp against the transistors (row model), mV | 0.29 | 0.47 | 0.49 |

The model's noise at tt, in power: the element's shot noise 0.40 pA, the 1 GOhm 0.29, e_n 0.30
(nearly all of it across C_in) and v_cm 0.97 (nearly all of it through Cf): the common-mode
loop's noise on outn is the largest term above ~600 Hz, where the element's pole g / (2 pi Cf)
leaves the reading's transimpedance to Cf. The model reads above the .noise row by about 6 % at tt
and 7 % at ss (1.13 / 1.07 and 1.26 / 1.18 pA, the table's rounded figures) and by 1.2 % at ff.

Temperature (doc/temperature.md, generated by `make temperature` on the circuit of 9cabc60):
the model bench at 0, 27, 35 and 70 C at each process corner, the model over 0-70 C in 5 C steps
with its parameters interpolated from 0, 27 and 70 C (Is on an activation law), and checked at
35 C against the transistors: within 0.76 / 0.59 / 0.97 mV at tt / ss / ff. Is grows by three
to four decades from 0 to 70 C, so the reading decoded with the 27 C trim alone is +1108 to +1144 %
off at 0 C and -98 % at 70 C at every process corner: the readout needs a temperature
correction. Carrying the 27 C fit to the die's temperature (n VT as T, Is by tt's activation)
leaves -5.6 / +29.7 / -25.8 % at 0 C and -15.0 / -36.2 / +29.1 % at 70 C (tt / ss / ff): one law
for all corners is not enough; a fit made at the temperature stays within 0.8 / 0.8 / 1.3 %.

Step-protocol records (doc/records.md, `make records`, model): steps of 2 s from -100 to +100 mV
about -70 mV on cell model 2 with the model's noise drawn with a fixed seed: the decoded mean
is within 0.05 % of the cell's current at every step but 0 mV (the model decoding itself); the
crossover kink, the time to carry Cf across the dead zone, grows as the current that crosses it
falls, from 0.09 ms to 8 ms after steps to -60 .. -10 mV at tt and 0.4 s at the 0 mV step
(1.7 pA).

## Plots
Made by `make plots RUN=...` (doc/plots.py) from the signoff run folder of the clean-clone run
named under Results (the folder is named in each file's tEXt chunk); schematic with the
extracted input pair. The step-protocol record's plot is in doc/records.md (model).

![transfer](transfer.png)
![conformity residual](conformity.png)
![model against the schematic](model.png)

The next three come from the same run folder; each curve gives its run's printed figure
(doc/plots.py checks it).

Input-referred noise density at +-100 pA (1 GOhm cell at Vclamp +-100 mV, 5 pF at pip), tt/ss/ff:
1/f noise down to a floor of 7.6-8.6 fA/rtHz near 250 Hz (shot and 1 GOhm noise alone: 7.0 at
27 C), then rising to 23-29 fA/rtHz at the 5 kHz band edge (marked): by the model, mostly the
common-mode loop's noise on outn read through Cf, and the amplifier's noise on the capacitance
at pip.

![input-referred noise spectrum](noise.png)

The reading outp - outn after +10 nA -> -10 nA (1 us edge, 5 pF), tt/ss/ff, with the current out
of pip above: a linear slew, then into the 5 % band (dashed) at the printed time (dotted), with
no overshoot past 1 uV and no ring.

![settling](settle.png)

The clamp loop's gain T (Tian's probe at xp, 10 pF at pip) at 10 pA and 100 nA, the worse sign
at each corner, tt/ss/ff: crossover at 2.8-3.4 MHz, the margin a bar from -180 deg.

![clamp-loop Bode plots](bode.png)

Drawn cells (klayout.db scripts in layout/):

![ota_pair](ota_pair.png)
![logel](logel.png)

