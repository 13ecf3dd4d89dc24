# Gralp step-protocol records from the model
Long step-protocol records on cell model 2, too long for CI, made from the model at tt, ss and ff.

Run: `make records` on the circuit of commit 9cabc60 (logel's wells from one offset), 2026-12-21, in the run folder build/records:
`signoff sim signoff/gralp.toml model --corner tt,ss,ff -j 2 --out build/records` (the model
bench on the schematic with the extracted input pair, logel's schematic as in every row; its
model_params.json in build/records/spec/model/CORNER/), then for each corner
`python3 -m gralp.records build/records/spec/model/CORNER/model_params.json --out build/records
--seed 1` (records_CORNER.csv and .md; one call with the three files gives the same records, as
each corner draws from the seed and its own name) and `python3 doc/records_plot.py
build/records/spec/model/tt/model_params.json --seed 1` (records.png). The figures below are from
the model (gralp/model.py with the equations of gralp/records.py), with the parameters that the
model bench fitted at each corner, not from a transistor simulation.

## Protocol
From rest at -70 mV, a step to each of -100 .. +100 mV in 10 mV steps for 2 s, then 2 s back at
-70 mV: 21 steps, 84 s. Cell model 2 (5 MOhm into 120 MOhm || 228 pF, the bath at 0 V of the
record); pip held at vcmd + e, as the clamp's loop settles within 100 us (the settling row), far
inside one sample. Sampled at 10 kHz; the noise drawn over 1 Hz - 5 kHz (the noise row's band)
with seed 1. The element's voltage from I - I_leak + i_n = I_el(V) + Cf dV/dt, backward Euler at
10 us steps; the reading 2 (e + V) decoded by the readout with the two-point fit at 100 pA and
10 nA made on the model's own outp. Means and rms over the last second of each hold; the kink is
the time that the decoded current (of a noiseless run of the same record) takes beyond the cell's
own current to stay within 5 % of its final value, in holds where the current changes sign.
"model rms" is the model's input-referred noise over the band at the hold's current on cell
model 2; "rms decoded" is what the readout shows, lower because the element's pole
g / (2 pi Cf) (4.5 kHz at 1 nA, 7 Hz at 1.7 pA) lies in the band and the readout does not undo it.

## tt (3.3 V, 27 C)
| step, mV | I true, nA | decoded, nA | error, % | error, pA | rms decoded, pA | model rms, pA | t95 true, ms | t95 decoded, ms | kink, ms | return: error, % | return: kink, ms |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -100 | -0.8016 | -0.8018 | +0.02 | -0.16 | 3.99 | 4.54 | - | - | - | +0.02 | 0.07 |
| -90 | -0.7216 | -0.7218 | +0.03 | -0.21 | 3.82 | 4.49 | - | - | - | +0.02 | 0.07 |
| -80 | -0.6416 | -0.6418 | +0.02 | -0.16 | 3.61 | 4.44 | - | - | - | +0.01 | 0.07 |
| -70 | -0.5616 | -0.5618 | +0.02 | -0.12 | 3.47 | 4.40 | - | - | - | +0.02 | - |
| -60 | -0.4816 | -0.4818 | +0.03 | -0.15 | 3.20 | 4.36 | 4.79 | 4.88 | 0.09 | +0.03 | - |
| -50 | -0.4016 | -0.4018 | +0.03 | -0.12 | 2.99 | 4.32 | 5.75 | 6.00 | 0.25 | +0.02 | - |
| -40 | -0.3216 | -0.3217 | +0.03 | -0.08 | 2.69 | 4.29 | 6.44 | 7.16 | 0.72 | +0.03 | - |
| -30 | -0.2416 | -0.2417 | +0.03 | -0.07 | 2.33 | 4.26 | 7.07 | 8.61 | 1.55 | +0.03 | - |
| -20 | -0.1616 | -0.1617 | +0.01 | -0.02 | 1.89 | 4.23 | 7.75 | 10.97 | 3.22 | +0.02 | - |
| -10 | -0.0816 | -0.0816 | +0.00 | -0.00 | 1.27 | 4.21 | 8.70 | 16.74 | 8.04 | +0.03 | - |
| +0 | -0.0016 | -0.0016 | -3.08 | +0.05 | 0.08 | 4.19 | 13.14 | 391.86 | 378.71 | +0.03 | - |
| +10 | +0.0784 | +0.0784 | -0.00 | -0.00 | 1.28 | 4.20 | 9.06 | 9.55 | 0.49 | +0.02 | 0.06 |
| +20 | +0.1584 | +0.1583 | -0.01 | -0.02 | 1.88 | 4.23 | 8.41 | 8.64 | 0.22 | +0.02 | 0.06 |
| +30 | +0.2384 | +0.2383 | -0.03 | -0.06 | 2.36 | 4.26 | 8.08 | 8.23 | 0.14 | +0.02 | 0.06 |
| +40 | +0.3184 | +0.3183 | -0.03 | -0.09 | 2.71 | 4.29 | 7.87 | 7.98 | 0.11 | +0.02 | 0.06 |
| +50 | +0.3984 | +0.3983 | -0.02 | -0.07 | 3.02 | 4.32 | 7.72 | 7.80 | 0.08 | +0.02 | 0.06 |
| +60 | +0.4784 | +0.4782 | -0.02 | -0.11 | 3.30 | 4.36 | 7.61 | 7.68 | 0.07 | +0.03 | 0.06 |
| +70 | +0.5584 | +0.5582 | -0.02 | -0.13 | 3.48 | 4.40 | 7.52 | 7.58 | 0.06 | +0.03 | 0.06 |
| +80 | +0.6384 | +0.6382 | -0.02 | -0.14 | 3.69 | 4.45 | 7.45 | 7.50 | 0.05 | +0.03 | 0.06 |
| +90 | +0.7184 | +0.7182 | -0.03 | -0.19 | 3.81 | 4.50 | 7.39 | 7.44 | 0.05 | +0.02 | 0.06 |
| +100 | +0.7984 | +0.7982 | -0.02 | -0.20 | 4.01 | 4.55 | 7.34 | 7.38 | 0.04 | +0.02 | 0.06 |

## ss (3.0 V, 0 C)
| step, mV | I true, nA | decoded, nA | error, % | error, pA | rms decoded, pA | model rms, pA | t95 true, ms | t95 decoded, ms | kink, ms | return: error, % | return: kink, ms |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -100 | -0.8018 | -0.8019 | +0.01 | -0.06 | 3.95 | 4.46 | - | - | - | +0.01 | 0.26 |
| -90 | -0.7218 | -0.7219 | +0.02 | -0.12 | 3.76 | 4.40 | - | - | - | +0.01 | 0.26 |
| -80 | -0.6418 | -0.6419 | +0.02 | -0.10 | 3.64 | 4.35 | - | - | - | +0.01 | 0.07 |
| -70 | -0.5618 | -0.5619 | +0.02 | -0.12 | 3.35 | 4.29 | - | - | - | +0.01 | - |
| -60 | -0.4818 | -0.4819 | +0.02 | -0.10 | 3.18 | 4.24 | 4.79 | 4.88 | 0.09 | +0.01 | - |
| -50 | -0.4018 | -0.4019 | +0.02 | -0.07 | 2.89 | 4.20 | 5.75 | 6.84 | 1.09 | +0.02 | - |
| -40 | -0.3218 | -0.3219 | +0.02 | -0.07 | 2.62 | 4.16 | 6.44 | 8.28 | 1.85 | +0.01 | - |
| -30 | -0.2418 | -0.2418 | +0.00 | -0.00 | 2.26 | 4.12 | 7.06 | 10.17 | 3.10 | +0.01 | - |
| -20 | -0.1618 | -0.1618 | +0.01 | -0.02 | 1.83 | 4.09 | 7.75 | 13.31 | 5.56 | +0.02 | - |
| -10 | -0.0818 | -0.0818 | -0.01 | +0.01 | 1.24 | 4.07 | 8.69 | 21.39 | 12.70 | +0.02 | - |
| +0 | -0.0018 | -0.0018 | -1.63 | +0.03 | 0.08 | 4.05 | 13.05 | 578.53 | 565.48 | +0.01 | - |
| +10 | +0.0782 | +0.0782 | +0.00 | +0.00 | 1.21 | 4.07 | 9.06 | 9.54 | 0.48 | +0.01 | 0.06 |
| +20 | +0.1582 | +0.1582 | -0.00 | -0.00 | 1.84 | 4.09 | 8.42 | 8.64 | 0.22 | +0.01 | 0.06 |
| +30 | +0.2382 | +0.2382 | -0.01 | -0.02 | 2.29 | 4.12 | 8.08 | 8.22 | 0.14 | +0.02 | 0.06 |
| +40 | +0.3182 | +0.3182 | -0.01 | -0.03 | 2.66 | 4.16 | 7.87 | 7.98 | 0.10 | +0.01 | 0.06 |
| +50 | +0.3982 | +0.3982 | -0.01 | -0.04 | 2.96 | 4.20 | 7.72 | 7.80 | 0.08 | +0.01 | 0.06 |
| +60 | +0.4782 | +0.4781 | -0.02 | -0.08 | 3.21 | 4.25 | 7.61 | 7.68 | 0.07 | +0.02 | 0.06 |
| +70 | +0.5582 | +0.5581 | -0.01 | -0.08 | 3.45 | 4.30 | 7.52 | 7.58 | 0.06 | +0.01 | 0.06 |
| +80 | +0.6382 | +0.6381 | -0.01 | -0.09 | 3.63 | 4.36 | 7.45 | 7.50 | 0.05 | +0.02 | 0.06 |
| +90 | +0.7182 | +0.7181 | -0.01 | -0.07 | 3.79 | 4.42 | 7.39 | 7.44 | 0.05 | +0.02 | 0.06 |
| +100 | +0.7982 | +0.7981 | -0.01 | -0.10 | 3.94 | 4.48 | 7.34 | 7.38 | 0.04 | +0.02 | 0.06 |

## ff (3.6 V, 70 C)
| step, mV | I true, nA | decoded, nA | error, % | error, pA | rms decoded, pA | model rms, pA | t95 true, ms | t95 decoded, ms | kink, ms | return: error, % | return: kink, ms |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -100 | -0.8014 | -0.8017 | +0.04 | -0.34 | 4.16 | 4.73 | - | - | - | +0.05 | 0.07 |
| -90 | -0.7214 | -0.7217 | +0.05 | -0.34 | 3.96 | 4.69 | - | - | - | +0.03 | 0.07 |
| -80 | -0.6414 | -0.6417 | +0.05 | -0.31 | 3.77 | 4.65 | - | - | - | +0.04 | 0.07 |
| -70 | -0.5614 | -0.5617 | +0.05 | -0.28 | 3.56 | 4.62 | - | - | - | +0.04 | - |
| -60 | -0.4814 | -0.4817 | +0.06 | -0.27 | 3.35 | 4.58 | 4.79 | 4.88 | 0.09 | +0.05 | - |
| -50 | -0.4014 | -0.4016 | +0.04 | -0.18 | 3.04 | 4.55 | 5.75 | 5.85 | 0.10 | +0.04 | - |
| -40 | -0.3214 | -0.3215 | +0.04 | -0.12 | 2.76 | 4.52 | 6.44 | 6.57 | 0.13 | +0.05 | - |
| -30 | -0.2414 | -0.2415 | +0.05 | -0.11 | 2.44 | 4.50 | 7.07 | 7.29 | 0.23 | +0.05 | - |
| -20 | -0.1614 | -0.1615 | +0.04 | -0.06 | 1.97 | 4.48 | 7.75 | 8.56 | 0.81 | +0.04 | - |
| -10 | -0.0814 | -0.0814 | -0.00 | +0.00 | 1.30 | 4.45 | 8.70 | 11.65 | 2.95 | +0.04 | - |
| +0 | -0.0014 | -0.0015 | +10.57 | -0.15 | 0.07 | 4.44 | 13.32 | 106.58 | 93.25 | +0.04 | - |
| +10 | +0.0786 | +0.0786 | +0.03 | +0.02 | 1.31 | 4.45 | 9.05 | 9.57 | 0.52 | +0.05 | 0.07 |
| +20 | +0.1586 | +0.1586 | -0.03 | -0.05 | 1.93 | 4.48 | 8.41 | 8.65 | 0.24 | +0.04 | 0.06 |
| +30 | +0.2386 | +0.2385 | -0.04 | -0.10 | 2.47 | 4.50 | 8.08 | 8.23 | 0.15 | +0.04 | 0.06 |
| +40 | +0.3186 | +0.3185 | -0.05 | -0.16 | 2.78 | 4.53 | 7.87 | 7.98 | 0.11 | +0.05 | 0.06 |
| +50 | +0.3986 | +0.3984 | -0.05 | -0.21 | 3.12 | 4.55 | 7.72 | 7.81 | 0.09 | +0.04 | 0.06 |
| +60 | +0.4786 | +0.4784 | -0.05 | -0.23 | 3.38 | 4.59 | 7.61 | 7.68 | 0.07 | +0.04 | 0.06 |
| +70 | +0.5586 | +0.5583 | -0.06 | -0.31 | 3.60 | 4.62 | 7.52 | 7.58 | 0.06 | +0.05 | 0.06 |
| +80 | +0.6386 | +0.6383 | -0.04 | -0.26 | 3.80 | 4.66 | 7.45 | 7.50 | 0.05 | +0.04 | 0.07 |
| +90 | +0.7186 | +0.7182 | -0.06 | -0.40 | 3.99 | 4.70 | 7.39 | 7.44 | 0.05 | +0.05 | 0.06 |
| +100 | +0.7986 | +0.7983 | -0.04 | -0.36 | 4.16 | 4.74 | 7.34 | 7.38 | 0.04 | +0.04 | 0.06 |

An earlier run of the model bench (commit 2388651) wrote no parameters at ss: its amplifier run
(the OTA alone as a follower) ended on a false operating point (doc/notes/model-bench-follower-state-ss.md).
The bench now takes the amplifier's noise from the macro at the noise row's solved state, and
the run above has all three corners.

![record at tt](records.png)

The plot (tt, seed 1): the decoded and the cell's current over four steps; the first 20 ms after
the step to -20 mV, where the current falls through zero along the cell's 1.09 ms and the reading
stops at zero for about 5 ms while Cf is carried across the dead zone at 160 pA; and the step to
0 mV, where the current settles at -1.6 pA and the crossing takes 0.4 s.

## What the records show
- The decoded mean meets the cell's current within 0.06 % at every step but 0 mV, at all three
  corners: the model decodes itself, so this checks the record's arithmetic and the fit, not the
  circuit (the circuit's figure is the protocol row, 2.7 % on the schematic). At 0 mV the current
  is e / 125 MOhm, 1.6 pA at tt, 1.8 pA at ss and 1.4 pA at ff, below the specified range. At tt
  the error, -3.1 %, is the leakage (-54 fA) against it (ss -1.6 %, -34 fA); at ff, +10.6 %, where
  Is is about 0.6 pA at 70 C, the law's "- 1" terms, which the readout's exponential leaves out,
  weigh against 1.4 pA as well as the leakage (-51 fA).
- The crossover kink grows as the current that crosses the dead zone falls, as Cf dV / I: at tt
  0.09, 0.25, 0.72, 1.6, 3.2 and 8.0 ms after steps to -60 .. -10 mV (final currents -480 ..
  -80 pA), 0.49 ms after +10 mV, and 379 ms after 0 mV; at ff, where Is is 1000 times larger at
  70 C and the dead zone narrower, 0.09 .. 3.0 ms and 93 ms; at ss (0 C), where it is widest,
  0.09, 1.1, 1.9, 3.1, 5.6 and 12.7 ms and 565 ms. The published 1.4 ms kink (J Neurophysiol
  113: 1275-1282, 2015) lies within the tt range, at about -30 mV. Steps whose current changes
  sign on a nA edge (the returns to -70 mV) cross in 0.06 - 0.26 ms.
- The decoded noise is 1.2 - 4.2 pA rms in the band (0.07 - 0.08 pA at 0 mV); the model's
  input-referred 4.0 - 4.7 pA rms on cell model 2 is four times the noise row's 1.1 pA on cell
  model 1, as the 5 MOhm pipette puts 4 kT / 5 MOhm and e_n / 5 MOhm at pip above 140 Hz.
- The settled part starts at 1 s: the reading at 0 mV takes 0.39 s at tt and 0.58 s at ss to
  cross the dead zone, so at ss the settled part starts 0.42 s after it (a 1 s hold with its
  second half as the settled part would have missed it at ss).
