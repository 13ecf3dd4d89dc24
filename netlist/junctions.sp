* junctions: substrate junctions of drawn wells that the extraction of their cell does not hold.
* Instantiated beside the cell, in the macro's top and in that cell's own benches.
.subckt junctions_logel pip vss
* logel's two replica wells (n-well on nBuLay, on pip), each 16.90u x 13.76u of nBuLay as drawn by
* layout/logel.py: their junction to the substrate, reversed by pip, leaks out of pip. The leakage
* is the kit's ddnwpsub (diodes.lib, xd = 0): its area diode douter and its edge diode
* douteredge0, with the kit's saturation, recombination and temperature parameters; left out are
* their series resistances (nanovolts at these currents; their inner node stopped ngspice's
* operating points), breakdown (13.5 and 94.7 V, far from the 3.6 V here; the edge diode's sharp
* knee stopped a transient) and high injection. Typed in here because the kit's subcircuit holds two
* capacitance-only diodes that give spurious currents in ngspice's sweeps and transients
* (doc/notes/ddnwpsub-sweeps.md); their capacitance rides on the leakage diodes instead:
*   edge    the kit's doutcaparea sidewall term as it is (cjsw, mjsw, php at xd = 0)
*   area    cjo 57.4 aF/um^2 with vj = 1, m = 0.5: the kit's area term (70.13 aF/um^2, vj 0.3357,
*           mj 0.3874) matched at 1.5 V reverse, where pip sits; vj and m stay the leakage
*           diode's own (the kit's defaults), because they also shape its generation current
*   corners the kit's doutcapcorner, 5.6 fF a well at zero bias, ~2 fF at 1.5 V: a wire load
* Without a charge on these diodes a power-up transient at ss stopped at 7 us ("timestep too
* small" at douta; doc/notes/ci-points-not-reached.md). The kit's diodes take the corner's
* temperature and have no process corner.
.param ab=232.5 pb=61.32
Douta vss pip dsub_lk area={ab} pj=0
Doute vss pip dsubedge_lk area={pb} pj={pb}
Doutb vss pip dsub_lk area={ab} pj=0
Douteb vss pip dsubedge_lk area={pb} pj={pb}
Xcw pip vss cparasitic c=4f
.model dsub_lk d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 xti=2.112 isr=86e-18
+ cjo=57.4e-18
.model dsubedge_lk d tnom=27 level=1 tlevc=0 tlev=2 is=4.052e-18 n=1.01 jsw=17.26e-18 xti=2.112
+ isr=10e-18 cjsw=471.3e-18 mjsw=0.2843 php=0.6372
.ends junctions_logel
