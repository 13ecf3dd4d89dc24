# logref: the scale pair's offset over mismatch is over its budget

Seen in benches/logref.sp over 30 fixed-seed mismatch samples a corner (`signoff sim
signoff/gralp.toml logref --corner tt,ss,ff --samples 30 -j 2`, schematic): dV_p spreads with a
sigma of 0.28-0.30 % of dV_p and a worst sample 0.93-0.97 % from the nominal; dV_n with 0.44-0.45 %
and 1.16-1.21 %. The plan's budget is 0.9 % of dV_s for the pair's offset, the part of dV_s that
is constant in volts and so returns after the 27 C trim as offset x (1 - T27/T) / dV_s. Measured
only under mismatch: the nominal pair is right (n_p 0.997-0.999, n_n 1.025-1.038 from dV_s, K 30
within 0.1 %).

## Cause
Four terms, sigma of the pair's dV_s in mV at tt, each from the samples or from the kit's
mismatch parameters (sg13g2_moshv_mismatch.lib) with the sensitivities found in scratch runs:

| term | P | N |
|---|---|---|
| copies' Vt (4.5 / 7 mV um, 700 / 2100 um^2 a copy; V_s moves 0.69 / 0.79 mV a mV) | ~0.17 | ~0.17 |
| copies' L: the kit draws 3 nm once an instance, whatever its width; at L 0.5u that moves V_s by ~0.16 mV/nm (P) and ~0.27 mV/nm (N); 12 / 20 segments a copy | ~0.20 | ~0.26 |
| buffers: two followers (2000 um^2 each) and their current sources (from the samples: os_pk - os_p, os_n - os_nk) | 0.15 | 0.21 |
| the mirror pair Iref : K Iref (from kp_err, kn_err: n VT ln(1 + error)) | 0.06 | 0.11 |
| samples, total | 0.26 | 0.41 |

The L term is the kit's model: L mismatch that does not scale with width overstates it for a
wide device, and the copies are drawn as segments of a common-centroid array, one instance a
segment, so that the schematic holds the drawn devices' count. The element's L (0.5u, fixed by
logel) cannot move.

## What would close it (not done in this first cut)
- N: twice the segments (44 of 10 fingers a copy) takes the L term to ~0.18 mV and the total
  to ~0.34 mV; with buffers of 4000 um^2 (~10000 um^2 more for the five) ~0.30 mV; with the
  copies' Vt term also halved (80 MNs a copy, four times their area and current) ~0.27 mV. The
  budget at 3 sigma is ~0.27 mV (N) and ~0.26 mV (P): only all three together meet it.
- P: 24 segments a copy and the larger buffers take it from 0.26 to ~0.21 mV.
- A larger K: the offset is fixed in volts and dV_s grows with ln K; K 100 gives 1.35 times the
  budget, but puts the upper P copy at MP's 1 uA (moderate inversion) and costs 2 uA a pair.
- With the segmentation as drawn known, the samples should be run on the extraction; the kit's
  L term is the one to check against silicon.

## Attempts
1. netlist/logref.sp as committed (K 30, P copies 2 x 144 fingers in 12 segments, N copies
   2 x 20 MNs, 400u/5u followers): the figures above. Kept as the first cut.

Two slips of the first draft, found and mended before the runs above: the reference NMOS (then
one 2u/40u stack of 2u/10u) gave 4.7 % more than ibias / 100, from its geometry and from its
drain following the supply; it is now ten of the bias diode's own 2u/4u in series under a
cascode on vbnc (1.45-1.56 %, flat over 3.0-3.6 V). In scratch decks with ideal current sources
on the copies, the operating point fell back to ngspice's transient and read V_n 0.4 mV off its
settled value; the bench therefore reads every figure at the end of a 3 ms transient started
from the operating point, and prints settle_uv, the change over its last millisecond.
