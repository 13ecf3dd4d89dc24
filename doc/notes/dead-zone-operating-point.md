# An operating point at zero current is slow and can be wrong

Seen: the supply bench took 5 minutes at tt, four fifths of it in one operating point at I = 0
that ngspice finished only by its transient fallback; an operating point at -1 pA from rest
landed on a false state (reading -1.0 V, e = -1.8 mV, 390 pA through the ammeter); in the
conformity bench a point at -1.78 pA after a jump from 100 nA did the same.

Cause: near I = 0 both elements are off (the dead zone): the clamp loop has almost no feedback,
pip is held only by the cell's 1 GOhm, and the DC problem is ill-conditioned (the plan's DR6:
the null relaxes with a time constant of seconds).

Fix: no bench solves an operating point at or near zero current from rest. The supply bench
starts from rest (uic) and ramps the supply and the reference in 10 us (it also shows that the
macro starts up); the conformity bench sweeps each sign from 100 nA down (a DC sweep starts each
point from the last); the protocol bench starts from rest with the cell at its -70 mV state.
The tester of the trim procedure fails a batch whose operating point needed the transient
fallback, rather than report its figures.

Still open: the stretch point at -1 pA lands on a false state at every Vclamp even at the end of
a fine sweep (benches/conformity.sp, tt: i_true -0.2 nA .. -1.8 uA), so err_1p_pct prints the
failing figure 1000 %. The stretch row gates nothing; the point stays in, as a listed miss.
