# Folding nodes too low: Adm 73.6 dB

Seen in the first run of benches/ota_ac.sp at tt (schematic): the folding nodes fp, fn sat at
0.29 V, the NMOS sinks near the edge of saturation, Adm 73.6 dB (the plan asks >= 74 dB).

Cause: the NMOS cascode gate vbnc (1.09 V) came from a 1u/10u diode at 1 uA, ~0.2 V short of
the cascode's Vgs (0.73 V) plus the 0.45-0.5 V the sinks and the trim DAC need.

Fix: the diode is 0.8u/16u (netlist/bias.sp): vbnc 1.30 V (tt), 1.35 V (ss), 1.25 V (ff);
folding nodes 0.46 / 0.45 / 0.48 V; Adm 76.5 / 77.4 / 75.2 dB (benches/ota_ac.sp, schematic,
signoff sim at each corner). A diode of 0.5u/16u (1.49 V) put the folding nodes at 0.61 V,
too high for xn's swing down to 0.65 V.
