# The kit's ddnwpsub gives spurious currents in ngspice's DC sweeps

Seen in benches/logel.sp (schematic, tt), once the replica wells' junction to the substrate
(the kit's ddnwpsub, netlist/junctions.sp) stood beside the element in the log-law copy: in DC
sweeps of the element at pip = 1.4 V, 0.48 uA flowed into pip at Vlog = 0, so the sweep's
interpolation failed ("argument out of range for log"). Saving the junction's inner diodes
showed it: its two capacitance-only diodes (doutcaparea, doutcapcorner) carried +215 nA and
+26 nA, forward, with pip 1.4 V above the substrate; the leakage diodes carried -2.4 and
-2.8 fA, as they should. gmin of 1e-14 and 1e-13 and a 1 kOhm Rparasitic in series gave the
same; an operating point gave -9.4 fA, the diode alone in a sweep gave the same, and so did
ngspice's sweeps of the whole macro at tt and ss. At ff, one whole-macro DC sweep's operating
point failed (the conformity bench's fine sweep from -10 pA to -1 pA: "Transient op failed").

Cause, as far as read: those two diodes have a saturation current of 1e-25 A/um^2 and a
breakdown voltage with nbv = 200 and no ibv; ngspice's breakdown fit then gives a negative
effective breakdown voltage, and a sweep that starts from another analysis's state keeps the
diode at a stale voltage while every node around it is held, which passes ngspice's test of
convergence. Not looked into further.

Fix: the logel bench measures the junction only at operating points (Xlk3; the log-law copy
Xdut has the element alone, and the cell current adds the junction's current from the operating
point); the conformity bench runs each group as one sweep from 100 nA to 1 pA (no second
sweep that starts from a stale state). The whole-macro benches keep the junction.
