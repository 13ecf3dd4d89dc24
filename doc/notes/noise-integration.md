# ngspice's inoise_total is not the integral of the input noise here

Seen: benches/noise.sp first printed 8.6e5 pA rms, while the input spectrum it came from was
~8-12 fA/rtHz from 1 Hz to 5 kHz (about 0.7 pA rms).

Cause: ngspice's inoise_total did not match the integral of inoise_spectrum^2 on this circuit,
whose transimpedance falls by 20x across the band (the element's R with Cf); it was not looked
into further.

Fix: the bench integrates inoise_spectrum^2 itself (integ over the dec-20 grid) and prints
irn = 0.71 pA rms at tt (schematic).
