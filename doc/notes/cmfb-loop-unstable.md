# Common-mode loop unstable: -6 deg at 12 MHz

Seen in benches/loop.sp (schematic, tt, ss, ff): the common-mode loop's margin, probed in the
CMFB correction wire with the clamp loop closed, was -4.7 to -7.3 deg with its crossover at
11-13 MHz; a 20 ns kick into the sinks' gates grew into a +-0.3 V common-mode oscillation within
2.5 us (a scratch transient at tt, +100 nA). The clamp loop's own margin, at its first crossing
near 5 MHz, was 90-100 deg, but the common-mode poles showed through it as a resonance at
12 MHz, so the clamp rows read -65 to -92 deg.

Cause: the common-mode loop gain-bandwidth was far too high. Gcm (0.45 mS) reached the outputs'
small common-mode capacitance almost unattenuated, because the 0.5 pF bypass caps tied the sense
node to the outputs above the sense network's corner; and its second pole, the CMFB diode's node
vcmfb (4u/4u at 4 uA, about 25 uS, into 1.15 pF of sink gates), sat near 3.5 MHz.

Fix (netlist/cmfb.sp, netlist/ota.sp): the sinks and the CMFB diodes at L = 2u (23u/2u and
2u/2u, the same ratio), which moves the vcmfb pole about four times up; bypass caps of 0.1 pF
and a 3 pF cap_cmim from the sense node to vss, so that above ~130 kHz the sense node follows
the outputs' common mode by only about 1/17. The common-mode loop then crosses near 5 MHz with
54.3 / 53.3 / 55.9 deg at tt / ss / ff (I = 0), and the clamp loop has one crossing, near 5 MHz,
with 82-94 deg (benches/loop.sp, schematic, signoff sim at each corner). The price: Adm falls by
about 1 dB (75.5 / 76.4 / 74.4 dB, benches/ota_ac.sp), as the shorter sinks have less output
resistance.

Later: a 75 kHz ring of xn after power-up (design review R8) came from the same sense network;
its bypass caps became 0.7 pF and the sense node's cap 21 pF to vcmd (doc/notes/xn-ring.md). The
margins above are those of this note's network, not of the present one.
