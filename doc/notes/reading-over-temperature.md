# The reading over temperature: the first cut missed 5 % at 0 and 70 C

Seen (signoff sim signoff/gralp.toml reading_temp, schematic, nominal models, commit 7072b0f: the
27 C trim with the references, then readings at the corner's conditions decoded with the
references read there; worst |I_read / I_true - 1| over +-10 pA..+-100 nA at Vclamp -100, 0,
+100 mV):

| corner, read at | referenced, % | the trim's two-point law alone, % |
|---|---|---|
| tt 27 C 3.3 V | 1.46 | 1.09 |
| tt 0 C | 5.12 | 1077 |
| tt 37 C | 1.77 | 61.0 |
| tt 70 C | 5.89 | 98.3 |
| ss 0 C 3.0 V | 5.53 | 1084 |
| ff 70 C 3.6 V | 5.85 | 98.3 |

The references take the error from 60-1000 % to ~5 %, but not to the plan's 2 %. The error was
nearly flat over the currents and its sign in |I| opposite for the two polarities: the decoded
|I| too high for I > 0 and too low for I < 0 at 70 C (+4.1 .. +5.9 % and -3.5 .. -4.7 %), the
reverse at 0 C. The three process corners agree within 0.7 %: a systematic term, not the process.

The copies are not the cause (scratch deck: the element with pip held, the current swept, against
the copies at the same density, M_s Iref_s; tt):

| | 0 C | 27 C | 70 C |
|---|---|---|---|
| P: element abs(xp - pip) less the copy's V_p, mV | -0.05 | -0.07 | -0.11 |
| N: the same, mV | +0.05 | +0.08 | +0.12 |
| n_p, element / copy | 0.9980 / 0.9988 | 0.9977 / 0.9984 | 0.9969 / 0.9975 |
| n_n, element / copy | 1.0370 / 1.0372 | 1.0321 / 1.0324 | 1.0253 / 1.0258 |
| Vw, element / copy, mV | 812.09 / 812.27 | 786.55 / 786.79 | 741.59 / 741.96 |

Cause: a shift of R / 2 with one sign for both polarities is e - dcm, which the references do
not hold (the reading is 2 (Vlog + e - dcm)). The review of logref and the readout compared |R| / 2
with the element's own Vlog (an ideal clamp on logel, the same models): |R| / 2 - Vlog was
-2.49 / -3.43 / -1.08 mV at 27 / 0 / 70 C for I > 0 and +2.26 / +3.10 / +0.84 mV for I < 0, with e
near -0.2 mV: dcm, the output common-mode error, drifts ~1.4 mV over 27-70 C, against the plan's
0.15 mV for e_pip - dcm. The common-mode loop sets dcm through the ratio of the OTA's NMOS sinks
to the CMFB's diode (2u/2u at Vds = Vgs ~0.89 V against the sinks' 11.5u fingers at ~0.46 V): the
ratio was 11.04 / 11.18 / 11.36 at 0 / 27 / 70 C at tt (scratch runs of the block).

Attempts:
1. The first cut (netlist/logref.sp, the trim fitting c_s alone): the table above.
2. The scale pair's offset d_s fitted by the trim with c_s (review RV3; gralp/fit.py): it takes
   the pair's offset out of the reading at every temperature, but not dcm's drift.
3. The OTA's sinks drawn as the CMFB diode's own finger (netlist/ota.sp: 12 fingers of 1.92u, not
   two of 11.5u; the diode is one 2u finger). A finger's Vt moves with its width and that shift
   with temperature, so only like fingers hold a ratio over 0-70 C: the sinks against the diode at
   equal Vds read 11.37 / 11.49 / 11.64 at 0 / 27 / 70 C as two 11.5u fingers and 11.52 / 11.52 /
   11.51 as twelve 1.92u fingers, and the outputs' common mode stays 2.0 mV above pip at each
   temperature (tt, 10 nA; scratch runs of the block). Price: the sinks' gds +19 %, Adm -0.4 dB.
   The outputs' common mode above pip (+10 nA, Vclamp 0), before and after: tt 3.15 / 2.27 /
   0.84 mV at 0 / 27 / 70 C, after 1.96 / 1.98 / 1.95; ss 2.51 mV at 27 C 3.3 V to 3.44 at 0 C
   3.0 V, after 2.19 to 2.19; ff 2.01 mV to 0.57 at 70 C 3.6 V, after 1.78 to 1.70. Tried first
   and dropped: both sides in 1u fingers with the CMFB diodes cascoded under vbnc (dcm within
   0.03 mV, but Adm 0.77 dB lower, 73.66 dB at ff); 1.92u fingers with the cascoded diodes
   (Gcm 0.413 mS at ff, but cmfb_pm 0.7-1.5 deg lower, and the loop bench at ss gave no value:
   two trials of its search fell back to ngspice's transient op and failed); the cascoded diode
   alone (the sense node still drifted 2 mV over 0-70 C: the diode's larger Vds is not the
   cause). The kept change costs the OTA at ff: Adm 74.01 dB (plan 74), the gain to xp 67.99 dB
   (plan 68) and Gcm 0.398 mS (plan 0.4), in signoff/pending (ota_budgets_ff). With this one and d_s (attempt 2), reading_temp at tt (signoff sim, schematic):
   1.07 % at 27 C, 0.90 % at 0 C, 1.24 % at 37 C, 1.21 % at 70 C; ss 1.20 %, ff 0.51 % (and, not
   rows, ss at 37 / 70 C 1.50 / 1.19 %, ff at 0 / 37 C 0.90 / 1.22 %). The worst point is -10 pA
   at Vclamp +100 mV almost everywhere, and 1.07 % of it is there at 27 C already: the two-point
   fit at 100 pA and 10 nA carried down to 10 pA. The loop rows at the three
   corners pm_10p >= 84.9 deg, pm_100n >= 81.9 deg, cmfb_pm >= 62.6 deg, and at tt conformity
   1.10 %, noise 1.07 pA, function 1.10 % (scratch runs before d_s; every row of the clean-clone
   run in the README). Kept.
