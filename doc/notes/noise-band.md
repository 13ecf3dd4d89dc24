# The noise row integrated to 4.47 kHz, not 5 kHz

Seen in the known-answer test of the noise bench (tests/test_noise.py): on the stand-in gralp,
whose only noise is the cell's 1 GOhm, the bench read 0.260 pA against 0.275 pA for 4kT/R over
1 Hz - 5 kHz at 0 C.

Cause: ngspice's `dec 20 1 5k` sweep stops at its last grid point below 5 kHz, 4467 Hz, so the
integral of the input-referred spectrum covered 1 Hz - 4.47 kHz. Every noise figure before this
fix (0.92 / 116.7 / 0.89 pA in the clean-clone run of commit 00b7c4f) was taken over that band;
for a white spectrum that reads 5.5 % low in rms; the macro's spectrum rises towards 5 kHz
(the amplifier's voltage noise across the capacitance at pip), so its figures read 14-18 % low.

Fix: gralp/noise.py anchors the grid on 5 kHz (20 points a decade from 0.998 Hz) and checks the
sweep's first and last frequency in the log. The stand-in then reads 0.2746 pA within 3 %, and
the macro (signoff sim of the noise bench at tt, ss, ff, schematic with the extracted input
pair) 1.07 / 1.18 / 1.02 pA rms against the row's 2 pA (was 0.92 / 1.00 / 0.89 over the short
band on the same circuit).
