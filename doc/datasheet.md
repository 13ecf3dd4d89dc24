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
turns a reading back into a current. It has no logic.

## Pins
| pin | direction | what |
|---|---|---|
| vdd, vss | supply | 3.0-3.6 V |
| ibias | in | 2 uA reference current |
| vcmd | in | command: bath + Vclamp |
| pip | in/out | pipette node |
| outp, outn | out | the reading outp - outn (2 pF load outside) |
| trim0..trim5 | in | static offset code, 0 or vdd |

## Operating conditions
Supply 3.0-3.6 V, 0-70 C; bath 1.5 V; Vclamp -100 .. +100 mV; cell current 10 pA .. 100 nA either
sign; 5 pF at the pipette (10 pF for the stability rows); trim at 27 C and 3.3 V.

## Results
Source: the clean-clone `.ci/run` of commit 308e455 (signoff run signoff/gralp.toml, SIGNOFF
PASS), schematic with the input pair's extracted layout; logel's schematic (its
extraction overstates the replica's junctions, signoff/pending, tool:). The model row compares
the model (gralp/model.py) with that schematic. tt 3.3 V 27 C, ss 3.0 V 0 C, ff 3.6 V 70 C.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| conformity 10 pA - 100 nA, % | <= 5 | 1.08 | 1.21 | 0.64 | schematic |
| offset after the 27 C trim, worst of 30 samples, mV | <= 1.0 | 0.37 | 0.43 | 0.51 | schematic, mismatch |
| untrimmed offset sigma, mV | printed | 0.67 | 0.65 | 0.69 | schematic, mismatch |
| input noise 1 Hz - 5 kHz at 100 pA, 5 pF, pA rms | <= 2 | 1.07 | 1.18 | 1.02 | schematic (.noise) |
| settling after +10 nA -> -10 nA, us | <= 300 | 108 | 141 | 72 | schematic |
| clamp-loop margin at 10 pA, deg | >= 45 | 88.9 | 85.5 | 94.5 | schematic |
| clamp-loop margin at 100 nA, deg | >= 45 | 85.6 | 82.4 | 90.8 | schematic |
| common-mode loop margin, deg | >= 45 | 62.4 | 62.6 | 62.7 | schematic |
| supply current, uA | <= 150 | 114.0 | - | - | schematic |
| trimmed reading against the true current, % | <= 5 | 1.12 | - | - | schematic |
| protocol on cell model 2, % | <= 5 | 2.75 | 2.73 | 2.73 | schematic |
| model's outp against the transistors, mV | <= 3 | 0.59 | 0.90 | 0.92 | model vs schematic |
| start-up settling (own row), us | <= 100 | 59.3 | 58.3 | 49.8 | schematic |
| common-mode step overshoot (own row), % | <= 150 | 106 | 101 | 110 | schematic |

The stretch row at 1 pA prints 1000 % (the conformity sweep lands on a false state there; the
state itself is reached from power-up, benches/powerup_state.sp). The crossings (ss 70 C, ff 0 C
and 70 C at 3.0 V, passives opposite) are in doc/crossings.md.

## Trim procedure
`make trim` runs it against the simulated macro at tt: a binary search of the code on the sign of
m = (e(+100 mV) + e(-100 mV)) / 2 on cell model 1, the best of the bracket and its neighbours, then
a two-point fit per polarity at 100 pA and 10 nA at Vclamp 0. It writes the trim record
(trim.json: code, m, n, n VT and Is per polarity, the conditions and every searched code). The
record of the function bench at tt in the run above: code 32, m -0.081 mV; n 0.997 and Is
5.99e-16 A for I > 0, n 1.031 and Is 1.11e-15 A for I < 0. The readout then decodes a reading R as
|I| = Is exp(|R| / (2 n VT)) of the polarity of R.

## Model
gralp/model.py: the element's law I = Is_p (exp(V / n_p VT) - 1) - Is_n (exp(-V / n_n VT) - 1)
with its dead zone, the pipette offset, the net leakage into pip, outp = vcmd + e + V(I - I_leak),
and the input-referred noise 2 q |I| + 4 kT / R_cell + (2 pi f C e_n)^2. The model bench takes
n, Is and the leakage from a run of the element at the corner and e from the macro at one point;
at tt it fitted n 0.997 / 1.032 and Is 5.4e-16 / 1.2e-15 A (I > 0 / I < 0), e -0.21 mV and
-53 fA of leakage (the same run; ss and ff in its model bench folders). The noise terms' parameters from
block runs, the dense temperature sweep and the long protocol records are not built yet
(signoff/pending).

## Plots
Made by `make plots RUN=...` (doc/plots.py) from the signoff run folder of that clean-clone run
(the folder is named in each file's tEXt chunk); schematic with the extracted input pair.

![transfer](transfer.png)
![conformity residual](conformity.png)
![model against the schematic](model.png)

The next three come from the run folder build/run/spec of `signoff sim signoff/gralp.toml noise
settle loop --corner tt,ss,ff -j 3 --out build/run` at commit 1e89538 (the benches as of then;
every figure the same as the table's); schematic with the extracted input pair, as above. Each
curve gives its run's printed figure (doc/plots.py checks it).

Input-referred noise density at +-100 pA (1 GOhm cell at Vclamp +-100 mV, 5 pF at pip), tt/ss/ff:
1/f noise down to a floor of 7.6-8.6 fA/rtHz near 250 Hz (shot and 1 GOhm noise alone: 7.0 at
27 C), then the amplifier's noise on the pipette capacitance, 23-29 fA/rtHz at the 5 kHz band
edge (marked).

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

