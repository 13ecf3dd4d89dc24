# Operating points near zero current, and on the MN side at ss

Seen: (1) the supply bench took 5 minutes at tt, most of it in one operating point at I = 0
that ngspice reached only by its transient fallback; (2) operating points at -1 pA from rest,
and in a conformity sweep at -1.78 pA, landed on false states (e = -1.8 mV, 390 pA through the
ammeter); (3) the offset bench's point at Vclamp 0 on cell model 1 (the dead zone) read e =
44.9 mV after the fallback; (4) at ss, the operating point at -100 pA on cell model 1 (the
element's MN side) failed Newton and ngspice's fallback ended unsettled, so the noise bench read
8.3 pA rms and the offset bench stopped on 34 of 90 runs (signoff run, schematic).

Cause: near I = 0 both elements are off (the dead zone): the clamp loop has little feedback,
pip is held only by the cell's resistance, and the null relaxes over seconds (the plan's DR6).
Newton from rest often fails there, and on the MN side at ss; ngspice's transient fallback then
ran for its default 10 us, far too short for the macro to settle, and its end was taken as the
operating point. A transient from power-up settles normally (ss, -100 pA: e = 0.034 mV,
I = -99.97 pA after 3 ms).

Fix:
- [spice] options: optran=0 0 1 1u 5m 0, so that ngspice's fallback is a 5 ms pseudo-transient
  that settles (noise at ss then reads 0.77 pA rms, schematic).
- The tester of the trim procedure sweeps the command source over each group of points, from a
  lead-in 10 mV below; a dead-zone point (a cell model at |Vclamp| < 20 mV) is a group of its
  own. A group that still needed the fallback is read again point by point as a tester reads
  it, and must have settled over the second half of its wait (e within 0.1 mV; the current
  within 1%, but for cell model 2, whose current settles with the cell's own tau): on a cell
  model, from the operating point at Vclamp +20 mV (the MP side, where Newton converges) with
  the command stepped to the point's Vclamp, a wait of 3 ms (cell model 1), 15 ms (cell
  model 2) or 3 s (a dead-zone point); with the current source, from power-up with the supply
  and the reference ramped together in 100 us. Reads from power-up alone stalled ngspice on the
  reference's diode node in some samples at tt and ss (timestep too small); 12 samples at tt,
  5 at ss and 3 at ff then passed (signoff sim of the offset bench).
- The supply bench starts from rest (uic) with the supply and the reference ramped in 10 us
  (it also shows that the macro starts up); the conformity bench sweeps each sign from 100 nA
  down, each point starting from the last; the protocol bench's fit points come from such a
  sweep.

Still open: the stretch point at -1 pA still lands on a false state at the end of a fine sweep
(benches/conformity.sp, tt), so err_1p_pct prints the failing figure 1000 %. The stretch row
gates nothing; the point stays in, as a listed miss.
