# Three rows lose a corner to points the simulation does not reach

Seen in the clean-clone .ci/run of commit 00b7c4f (schematic with the extracted input pair):
- noise at ss: 116.7 pA rms on the -100 pA side (+100 pA: 1.00 pA). Its operating point (cell
  model 1 at Vclamp -100 mV, the element MN's side) converged only by ngspice's transient
  fallback, as signoff noted, so the .noise ran about an unsettled state. It read 0.77 pA on the
  first landing's circuit and 1.01 pA after the CMFB change (the R8 runs).
- protocol at tt: the power-up transient stopped at 12.5 ns ("timestep too small" at the bias
  node vbp), so the row has no value there; ss and ff read 2.73 %.
- cm_overshoot and cm_settle at ss: the power-up transient of benches/cmstep.sp stopped at 7 us
  ("timestep too small" at a diode of the replica wells' substrate junction, netlist/junctions.sp);
  tt and ff are met.

Cause: not found in this step. All three are the simulator failing to reach the circuit's own
state, not a figure of a reached state; the runs that did reach it meet the rows (noise 0.92 /
0.89 pA, protocol 2.73 %, cm rows at tt and ff), and the start-up bench shows the macro starting
at every corner and crossing. Likely suspects, not yet tried: the junction diodes carry no
charge of their own, so a diode with a saturation current of 1e-16 A and no capacitance sits on
pip while the supply ramps; the noise bench's operating point has no continuation from the
conducting side, as the loop bench's search now has.

Tried once, for noise at ss: the bench's own transient-op fallback lengthened to 30 ms (from
power-up the reading crosses the dead zone on Cf in ~10 ms at 100 pA) gave the same 116.75 pA
(signoff sim, scratch change, not kept). Whether ngspice took the deck's .option over the
configuration's was not checked, so this does not yet show that the state is other than an
unsettled one.

Fixed in the next step (each run with signoff sim at tt, ss and ff on the schematic):
- Transients: the replica wells' junction diodes now carry the kit's junction capacitance
  (netlist/junctions.sp: the sidewall term as the kit has it, the area term matched at 1.5 V
  reverse with the leakage diode's own vj and m; the corners stay a 4 fF wire load). A scratch
  copy of the stopped cmstep run at ss passed its 7 us with the capacitance, and also with the
  recombination term (isr) left out, and stopped with neither; the recombination term is the
  kit's and stays. With the change, cmstep at ss reads 101 % and 49 us, and protocol at tt
  2.75 % (its stop at vbp at 12.5 ns is gone too; not looked into further).
- Noise: ngspice's op from rest on the element MN's side at ss is not reliable, and whether it
  converges depended on what ran before it in the same process (after a .noise, an op at
  -100 mV fell back to the transient op, which ended with pip 0.63 V off vcmd and 175 nA; the
  same op first in a process converged by gmin stepping to e = 51 uV, -99.95 pA). An op from
  the end of a DC sweep in the same process did no better (the op starts from rest again). The
  bench is now gralp/noise.py: a DC sweep from Vclamp +20 mV to the point writes the state
  (ngspice's wrnodev), and the .noise run starts its op from it (.nodeset) and checks it (pip
  within 2 mV, the current within 2 %); a side that fails the check fails the bench. ss now
  reaches the state that the first-in-process op found (e = 51 uV, -99.95 pA) and reads
  1.18 pA rms (tt 1.07, ff 1.02; over the whole band, doc/notes/noise-band.md).
