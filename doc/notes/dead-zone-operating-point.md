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
  lead-in 10 mV below; a group that still needed the fallback is read again point by point as a
  tester reads it, from power-up, and must have settled (e within 0.1 mV, and but for cell model
  2, whose current settles with the cell's own tau, the current within 1%
  over the second half of the wait). There the supply and the 2 uA reference ramp together
  in 100 us: with both in 10 us, ngspice stalled on the reference's diode node at ss in 3 of
  30 samples (timestep too small), and with the reference ramped after the supply in one of two
  samples; the 100 us ramps passed on each of those decks. A dead-zone point (a cell model at
  |Vclamp| < 20 mV) is swept alone, from 10 mV below; where that needs the fallback too, it is
  read from power-up after a 3 s wait, settled the same way.
- The supply bench starts from rest (uic) with the supply and the reference ramped in 10 us
  (it also shows that the macro starts up); the conformity bench sweeps each sign from 100 nA
  down, each point starting from the last; the protocol bench's fit points come from such a
  sweep.

Still open: the stretch point at -1 pA still lands on a false state at the end of a fine sweep
(benches/conformity.sp, tt), so err_1p_pct prints the failing figure 1000 %. The stretch row
gates nothing; the point stays in, as a listed miss.
