# Gralp crossings
The corners beyond the rows' three that the specification's ranges allow, run once before the corners close.

Run: `signoff sim review/crossings.toml logel ota_ac loop startup conformity --corner
ss_hot,ff_cold_lv,ff_hot_lv,ss_cold_passives_bcs,ff_hot_passives_wcs -j 8` (the short benches of
`make crossings`, review/crossings.toml, which includes signoff/gralp.toml and adds the five
corners below) on the circuit of commit 9cabc60 (logel's wells from one offset), 2026-12-21; the
start-up bench again with 0.1 us steps at most (below). Schematic, but for the input pair, which
is its extracted layout (as in every row); logel is its schematic (signoff/pending, tool:). Each
block's shortest bench (logel.sp for the element, ota_ac.sp for the OTA, loop.sp for both loops,
startup.sp for power-up) and the macro's conformity; and the offset bench over 30 samples at fast
and hot at 3.0 V (design review R2), below.

| corner | process, supply, temperature, passives |
|---|---|
| ss_hot | ss, 3.0 V, 70 C, wcs |
| ff_cold_lv | ff, 3.0 V, 0 C, bcs |
| ff_hot_lv | ff, 3.0 V, 70 C, bcs |
| ss_cold_passives_bcs | ss, 3.0 V, 0 C, resistors, capacitors and bipolars bcs |
| ff_hot_passives_wcs | ff, 3.6 V, 70 C, resistors, capacitors and bipolars wcs |

| figure (limit) | ss_hot | ff_cold_lv | ff_hot_lv | ss_cold_passives_bcs | ff_hot_passives_wcs |
|---|---|---|---|---|---|
| conformity, % (<= 5) | 0.86 | 1.19 | 0.56 | 1.19 | 0.53 |
| conformity_1p (stretch), % (<= 10) | 1000 | 1000 | 1000 | 1000 | 1000 |
| pm_10p, deg (>= 45) | 88.5 | 89.1 | 93.9 | 90.1 | 87.5 |
| pm_100n, deg (>= 45) | 85.6 | 85.6 | 90.3 | 86.4 | 84.7 |
| cmfb_pm, deg (>= 45; R5) | 64.2 | 60.7 | 62.7 | 61.6 | 63.3 |
| startup_settle, us (<= 100, own row) | 58.6 | 54.1 | 55.0 | 54.3 | 63.5 |
| startup_ring, mV (<= 0.5, own row) | 8e-5 | 8e-5 | 5e-5 | 1.2e-4 | 4e-5 |
| net leakage into pip at I = 0, fA (budget +-200) | -91 | -31 | -51 | -29 | -46 |
| Vb - Vw, mV (R3a, ~10) | +0.14 | +0.25 | +0.49 | -0.10 | +0.49 |
| Adm, dB (budget >= 74) | 75.3 | 75.4 | 74.3 | 75.3 | 75.4 |
| Gcm per output, mS (budget >= 0.4) | 0.391 | 0.482 | 0.405 | 0.464 | 0.409 |
| supply of OTA, cmfb, bias, DAC, uA | 113.3 | 113.5 | 113.8 | 112.9 | 115.2 |

What it shows: the six rows run there (conformity, pm_10p, pm_100n, cmfb_pm, startup_settle, startup_ring), and the offset row at ff 70 C 3.0 V below, hold at every crossing where they ran; the other rows (noise, settle, supply, function, protocol, model, cm_overshoot, cm_settle) were not run at the crossings; the replica's null holds from 0 to 70 C and at
3.0 V, now with Vb - Vw under 0.5 mV everywhere (it was -13 to +15 mV before the one offset);
cmfb_pm keeps 15 deg over its limit. The start-up bench first stopped at ff_cold_lv on
"timestep too small" at the replica wells' substrate diode, 24 us into the power-up, as pip came
down from 2.47 V onto vcmd; with 0.1 us steps at most, or with reltol 1e-5, the same run
completed (settle 54.1 us, ring 8e-5 mV), so the stop was the solver's, and the bench now takes
0.1 us steps at every corner. Two figures sit against a block budget, not a row:
Gcm at ss_hot is 0.391 mS, 2 % under the architecture's 0.4 mS (its term dcm = (I/2)/Gcm in the
reading is what the budget guards; conformity there is 0.86 %), and Adm at ff_hot_lv is 74.3 dB,
0.3 dB over its 74 dB. Neither is mended. The stretch point at 1 pA lands on a false state in
the conformity sweep at every corner, as at the rows' corners (README; the state itself exists:
benches/powerup_state.sp).

Offset at ff_hot_lv (30 samples, R2): `signoff sim review/crossings.toml offset --corner ff_hot_lv
-j 8` on the circuit of commit 51ad6f8 (the same as 9cabc60's for every DC figure), 20 min on
8 cores. Every sample measured: trimmed offset worst 0.474 mV (sample 27; limit 1.0), range
0.284-0.474 mV; codes 19-40; untrimmed sigma 0.730 mV. On the circuit before the one offset
(commit c8d6049) the same run gave a worst of 0.516 mV, range 0.281-0.516 mV, codes 23-40 and an
untrimmed sigma of 0.694 mV (other mismatch draws, as the device order changed).
