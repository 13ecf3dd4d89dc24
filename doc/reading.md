# The reading over temperature under mismatch and with ibias off its trim value

Run: `make reading` on the circuit of e7e2d8d (2026-12-21, schematic with the input pair's
extracted layout; 13.2 min wall, 81 CPU-minutes on 8 cores): the bench reading_temp
(gralp/reading_temp.py: the production trim at 27 C and 3.3 V on the sample with logref's
references, then readings of +-10 pA..+-100 nA, four a decade, at Vclamp -100, 0, +100 mV at
the corner's own temperature and supply, decoded with the references read with them) over 10
fixed-seed mismatch samples at ss (0 C, 3.0 V) and ff (70 C, 3.6 V), each sample trimmed at 27 C;
then the benches reading_ibias_hi and reading_ibias_lo (the same, with ibias 0.3 % above and
below the trim's at the readings) at tt, ss and ff, nominal models. Figure: the worst
abs(I_read / I_true - 1).

## Mismatch, 10 samples a corner

| sample | ss: code, worst %, at | ff: code, worst %, at |
|---|---|---|
| 1 | 32, 0.92, -100 nA +100 mV | 32, 1.72, +10 pA -100 mV |
| 2 | 29, 0.58, -100 nA +100 mV | 29, 2.12, +10 pA 0 mV |
| 3 | 35, 0.90, +100 nA -100 mV | 35, 2.04, +10 pA 0 mV |
| 4 | 28, 0.59, -100 nA +100 mV | 28, 1.32, +10 pA -100 mV |
| 5 | 33, 0.93, +100 nA -100 mV | 34, 1.14, +10 pA -100 mV |
| 6 | 29, 0.48, +178 pA +100 mV | 29, 1.72, +10 pA +100 mV |
| 7 | 34, 0.97, +100 nA -100 mV | 33, 0.72, +3.2 nA +100 mV |
| 8 | 39, 1.19, +100 nA -100 mV | 39, 1.59, +10 pA -100 mV |
| 9 | 35, 1.09, +10 pA -100 mV | 35, 0.83, +3.2 nA +100 mV |
| 10 | 31, 0.66, +100 nA -100 mV | 31, 0.90, +10 pA -100 mV |
| worst | 1.19 (sigma 0.24) | 2.12 (sigma 0.50) |

Every sample within the 5 % limit; at ff two samples just over the 2 % aim. At ff the worst point
is +10 pA in 8 of 10 samples: at 70 C the net leakage into pip under mismatch (the element's
replica and wells, 14.4 fA a mV of Vb - Vw; design review RV1) is a share of 10 pA that the
references cannot hold. The trims' constants over the 20 samples: c_p -5.66 .. +3.38 mV, c_n
-6.29 .. +6.32 mV (the pipette error and the copies' Vt against the element's), d_p -0.05 ..
+1.13 mV and d_n -0.40 .. +0.35 mV (the scale pair's offset, 1.3 % of dV_p at most).

Not run: tt under mismatch; the samples read at other temperatures than their corner's.

## ibias 0.3 % off the trim's (design review R10)

| corner | worst %, +0.3 % | worst %, -0.3 % | worst % at the trim's ibias | the readings' abs(I) moved by, +0.3 % / -0.3 % |
|---|---|---|---|---|
| tt | 0.97 | 1.39 | 1.07 | -0.27 .. -0.39 / +0.27 .. +0.33 % (against a signoff sim of reading_temp at tt on a17df4c's circuit) |
| ss | 1.09 | 1.53 | 1.20 | -0.27 .. -0.34 / +0.25 .. +0.35 % |
| ff | 0.82 | 0.75 | 0.51 | -0.24 .. -0.33 / +0.26 .. +0.33 % |

The reading follows ibias one for one, as the plan says: ibias within 0.3 % over 0-70 C, and the
same current at the tester and in the system (the pin tables).
