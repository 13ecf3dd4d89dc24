# ngspice's default tolerances are of the size of the currents measured

Seen: (1) at ss 0 C the OTA deck's operating point failed (NaN at every node, then a transient
fallback with the outputs at vdd); (2) in the conformity sweep the true current missed its
target by 3% at 10 pA although the source was set exactly.

Cause: ngspice's gmin (1e-12 S across every junction) and abstol (1e-12 A) are of the size of
the pA currents the clamp resolves: Newton's iterations stop when the currents agree within
1 pA, and the gmin shunts themselves carry pA.

Fix: [spice] options in signoff/gralp.toml: gmin=1e-15, abstol=1e-16 (with gear and reltol
1e-4 against the kit's 'timestep too small'). The OTA deck's operating point then converges at
every corner (benches/ota_ac.sp), and the conformity points land within 0.001% of their targets
(benches/conformity.sp, schematic, tt). Operating points near zero current are another matter:
see dead-zone-operating-point.md.
