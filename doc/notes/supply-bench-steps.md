# The supply bench took 511 s for three transients

Seen in the clean-clone run of commit 00b7c4f: benches/supply.sp (tt, from rest, 1 ms at 0 and
+-100 nA) took 511 s, the longest single job of the run. Timed alone: 6.6 s at 0 A, 13 s at
+100 nA, 378 s at -100 nA.

Cause: at -100 nA the macro is settled by 100 us (reading flat to 0.1 uV, e flat, supply current
flat; the waveform was read), yet ngspice keeps ~0.1-0.2 us steps to the end: xn carries a
150 nV numerical ripple (180 turning points in 150 us) and the trim DAC's off switches' internal
nodes a few fV, at the reltol of 1e-4 that the configuration sets. Not a ring of the circuit: the
common-mode loop's margin there is 63 deg and the start-up rows see 1e-4 mV.

Fix: the bench runs 500 us and averages over 400-500 us (the start-up row holds the settling
under 100 us at every corner); 114.03 uA as before, 291 s for the bench. A larger trtol (50) gave
the same figure in 168 s against 176 s for -100 nA and was not kept.
