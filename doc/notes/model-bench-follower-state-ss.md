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

Fix (commit 1e9e14d): the OTA alone also ended on false states as a follower seeded from the
macro's state and in the ota_ac bench's open loop held by a DC-only feedback (Newton failed in
each; the transient op cannot settle a 1 F feedback), at 7 of the temperature record's 12
corners. The bench now reads the amplifier's noise in the macro itself, in the noise row's
condition at Vclamp +100 mV, its operating point started from a DC sweep's state as the noise
bench does and checked (pip within 2 mV of vcmd): e_n as the noise of pip - vcmd, v_cm as that of
the outputs' common mode. The OTA's input capacitance comes from the OTA with every other pin held
at that state (no loop, so Newton finds it). All 12 corners and `make records` at tt, ss and ff
then ran; at tt the spectra agreed with the follower's run to 0.1 %.
