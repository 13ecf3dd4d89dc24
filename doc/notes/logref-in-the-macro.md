# logref in the macro: its cost to every bench, and the channel alone where it changes nothing

Seen when logref went into gralp (netlist/gralp.sp): one operating point of the whole macro from
rest (tt sample 1 of the clean-clone run of 0d8e479, schematic, ngspice's rusage) took 2885 circuit equations in place of 1615, 3.5 ms of
matrix load an iteration in place of 2.2 ms, and 1.22 s of subcircuit and parameter expansion in
place of 0.89 s. logref is ~170 device instances (the copies in common-centroid segments, the
mirrors' stacks of 10u devices, the buffers and their sources), three quarters as many as the
channel's 220 PSP instances. Every bench on the whole macro costs ~1.5 to 1.75 times as much; CI
was already over its aim (signoff/pending, ci_time).

Cause of the choice below: logref touches the channel only by gates, on ibias (XNR's stack), vbp
(XMW, XMCS) and vbnc (XNC). The models carry no gate current, so the channel's DC state is the
same with and without it, and at DC it loads nothing.

Run (scratch, outside CI, schematic, the circuit of 7072b0f): the offset bench's procedure
(trim at 27 C and 3.3 V, then its 15 check points) on the nominal tt models (no mismatch, so that the added devices do not move the
channel's mismatch draws), once on gralp_channel and once on gralp with its references loaded:
- every figure of the bench the same to 0.1 nV: code 32, trimmed 0.3714784 mV, cells 0.2008207
  mV, untrimmed -80.697 uV, e100n 0.3714784 mV; e at every point off the dead zone within 0.1 nV;
- the three dead-zone points (cell models at Vclamp 0) within 17 nV in e and 0.1 mV in the
  reading, the spread of the dead zone's own state (doc/notes/ci-time-dead-zone.md);
- 133 s on the channel alone, 233 s on the whole macro.

Fix (as kept):
- gralp is the channel (gralp_core, which brings out vbp and vbnc) with logref beside it and its
  output wires; gralp_channel is the same channel without logref.
- The fixture no longer instantiates the macro: each deck does (benches/fixture.inc names both
  ways). The whole macro, with its references loaded (refs_load, 1.1 pF each), in the benches
  where the macro's totals or its references count: supply (its current, and that the whole
  macro starts up from rest), powerup_state, and the tester that reads the references
  (reading_temp, the production trim of make trim). The channel alone in the benches of the
  channel's own figures: the tester of the offset, function, model and noise benches,
  conformity, settle, cmstep, startup and protocol; loop.sp keeps gralp_core.
- The start-up bench at tt on the whole macro (signoff sim, schematic, before it moved to the
  channel): startup_settle 59.20 us, startup_ring 8.4e-5 mV, where the clean-clone run of 0d8e479
  read 59.0 us and 8e-5 mV on the channel; 463 s on a loaded machine against 210 s. logref adds
  gate capacitance to the bias lines (~0.3 pF, against their ~20 fF of wire and the bias block's
  own gates), which matters only when the bias lines move, at power-up.
- Not run: settle, cmstep and protocol on the whole macro (their bias lines do not move).
- The supply bench's waveform on the whole macro (tt, I = 0, the bench's deck with the
  references, reading, pip and i(vdd) written out; scratch run of a17df4c's circuit, plotted):
  i(vdd) is flat from ~30 us (0.04 uA peak to peak over 300-500 us, so the row's mean over
  400-500 us is a settled figure); pip's power-up excursion to 2.5 V is R12's (pending,
  powerup_wrong_side); the references settle last: V_n slews on the N copies' capacitance at
  Iref and reaches its final value at ~280 us, then moves by less than 20 uV; no ring on any.
