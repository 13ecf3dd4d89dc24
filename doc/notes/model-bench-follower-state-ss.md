# The model bench's amplifier run found a false state at ss

Seen in `make records` (signoff sim of the model bench at tt, ss, ff, commit 2388651): at ss
(3.0 V, 0 C) gralp.modelbench stopped with "model_amp: the follower's operating point is not the
clamp's: op_xp_v = 0.6933 V (at most 0.1 V)"; the common mode stood 1.095 V off vcmd. tt and ff
held (xp -0.17 / -0.10 mV, common mode 63 / 6 mV). No model_params.json at ss, so no step-protocol
record at ss.

Cause: the follower deck (the OTA with the common-mode loop, inn on xp) solves its operating
point from rest; at ss Newton, gmin stepping and source stepping all failed (its log), and
ngspice's fallback, the transient op, ended on a false state, as the noise bench's operating
point on the element MN's side did at ss (design review R4). The bench's check caught it rather
than writing spectra of a false state.

Fix, not made here: start the follower's operating point from a state, a .nodeset of xp, xn and
vcmfb at vcmd, or a DC sweep of vcmd from a level where it converges (as gralp/noise.py does),
then re-run `make records`.
