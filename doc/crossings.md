# Gralp crossings
The corners beyond the rows' three that the specification's ranges allow, run once before the corners close.

Run: `make crossings` (review/crossings.toml, which includes signoff/gralp.toml and adds the five
corners below) on the circuit of commit 22f8802, 2026-12-21, signoff sim on 4 cores. Schematic, but
for the input pair, which is its extracted layout (as in every row); logel is its schematic
(signoff/pending, tool:). Each block's shortest bench (logel.sp for the element, ota_ac.sp for
the OTA, loop.sp for both loops, startup.sp for power-up) and the macro's conformity; the offset
bench over 30 samples at fast and hot at 3.0 V (design review R2).

| corner | process, supply, temperature, passives |
|---|---|
| ss_hot | ss, 3.0 V, 70 C, wcs |
| ff_cold_lv | ff, 3.0 V, 0 C, bcs |
| ff_hot_lv | ff, 3.0 V, 70 C, bcs |
| ss_cold_passives_bcs | ss, 3.0 V, 0 C, resistors, capacitors and bipolars bcs |
| ff_hot_passives_wcs | ff, 3.6 V, 70 C, resistors, capacitors and bipolars wcs |

| figure (limit) | ss_hot | ff_cold_lv | ff_hot_lv | ss_cold_passives_bcs | ff_hot_passives_wcs |
|---|---|---|---|---|---|
| conformity, % (<= 5) | 1.04 | 1.17 | 0.57 | 1.25 | 0.64 |
| conformity_1p (stretch), % (<= 10) | 1000 | 1000 | 1000 | 1000 | 1000 |
| pm_10p, deg (>= 45) | 89.3 | 90.0 | 94.8 | 91.0 | 88.2 |
| pm_100n, deg (>= 45) | 86.2 | 86.3 | 91.1 | 87.2 | 85.2 |
| cmfb_pm, deg (>= 45; R5) | 64.3 | 60.9 | 62.8 | 61.8 | 63.4 |
| startup_settle, us (<= 100, own row) | 59.5 | 54.5 | 55.3 | 54.8 | 63.6 |
| startup_ring, mV (<= 0.5, own row) | 8e-5 | 8e-5 | 7e-5 | 1.2e-4 | 4e-5 |
| net leakage into pip at I = 0, fA (budget +-200) | -22 | -44 | -25 | -35 | -9 |
| Vb - Vw, mV | 12.3 | -9.7 | 14.6 | -13.2 | 13.6 |
| Adm, dB (budget >= 74) | 75.3 | 75.4 | 74.3 | 75.3 | 75.4 |
| Gcm per output, mS (budget >= 0.4) | 0.391 | 0.482 | 0.405 | 0.464 | 0.409 |
| supply of OTA, cmfb, bias, DAC, uA | 113.3 | 113.5 | 113.8 | 112.9 | 115.2 |

What it shows: every row holds at every crossing; the replica's null holds from 0 to 70 C and at
3.0 V; cmfb_pm keeps 15 deg over its limit. Two figures sit against a block budget, not a row:
Gcm at ss_hot is 0.391 mS, 2 % under the architecture's 0.4 mS (its term dcm = (I/2)/Gcm in the
reading is what the budget guards; conformity there is 1.04 %), and Adm at ff_hot_lv is 74.3 dB,
0.3 dB over its 74 dB. Neither is mended. The stretch point at 1 pA lands on a false state in
the conformity sweep at every corner, as at the rows' corners (README; the state itself exists:
benches/powerup_state.sp).

Offset at ff_hot_lv (30 samples, R2): `signoff sim review/crossings.toml offset --corner ff_hot_lv
-j 8` on the circuit of commit c8d6049 with the tester's solved-state seeds (the circuit of the
table above but for the replica wells' junction capacitance, which no DC figure sees), 16 min on
8 cores. Every sample measured: trimmed offset worst 0.516 mV (sample 7; limit 1.0), range
0.281-0.516 mV; codes 23-40; untrimmed sigma 0.694 mV. The earlier start (commit 22f8802) had
stopped after 2 samples (0.30, 0.39 mV).
