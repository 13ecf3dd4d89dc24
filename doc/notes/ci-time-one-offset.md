# CI over its 30 minutes after the one-offset wells

Seen in `.ci/run` on a clean clone of commit 9cabc60 (mktemp folder, empty HOME, 8 cores): exit 0,
SIGNOFF PASS on signoff/gralp.toml, but 41.2 min, against 25-26.5 min for the runs of 308e455 and
c91aac7 before logel's wells came from one offset (doc/notes/one-offset-wells.md).
`signoff run signoff/gralp.toml` took 2420 s (was 1538 s). The offset bench's samples, from the
runs' files (first to last file of each sample's folder):

| corner | before: median / 90 % / longest, s | now, s |
|---|---|---|
| tt | 55 / 63 / 77 | 71 / 137 / 170 |
| ss | 61 / 111 / 135 | 87 / 171 / 202 |
| ff | 143 / 234 / 291 | 149 / 346 / 1246 |

Cause, as far as it was followed:
- Each sample's time goes mostly into its dead-zone points (a cell model at Vclamp 0), whose DC
  operating point fails from its seed in both circuits and which the tester then reads after its
  3 s wait (a transient). One such read at ff took 1140 s (12580 time points) in the run above,
  where the old circuit's took 100 - 210 s (2000 - 3400 points).
- The same dead-zone read cut to 0.3 s, run alone on each circuit at ff (rusage): 196 time points,
  3690 iterations, 14.2 s on the old circuit; 285 points, 6564 iterations, 21.6 s on the new, whose
  matrix factorisation also costs twice as much an iteration. The circuits differ only in logel's
  wells (FN out; DA, DB, MQ, MS in), the replica's width and the bias block's wells' source.
- The mismatch draws changed with the device order (the seed is the same), so the samples are not
  the same samples; two samples at ff took 484 s in all on the old circuit and 237 s on the new
  (signoff sim --samples 2), so the spread between draws is as large as the change.

The waveform of that 1140 s read (the same deck run again with e and the reading written out,
ff, code 32, cell model 1, Vclamp 0): e is settled to 0.7683 mV by 0.3 s and moves by less than
1 nV after that; the reading wanders by 0.18 mV peak to peak until ~2.2 s, then stays within
1.4 uV. From 1.6 s on the solver takes 0.09 ms steps (11500 of its 12580 points) on waveforms
that do not move: the cost is the solver's, on some node that e and the reading do not show, not
a ring of the circuit.

Attempts (none kept):
1. ngspice's KLU solver on that dead-zone read: 1618 time points, 122.5 s (six times slower).
2. abstol 1e-14 instead of 1e-16 on that read: 151 points, 13.1 s, e within 12 nV; not kept, since
   it loosens the current tolerance of every deck under the fA currents that the leakage rows
   judge, for a third of the time.
3. The tester's wait at a dead-zone point 1 s instead of 3 s (offset bench, 2 samples a corner):
   the trimmed and cell figures were the same to six digits, but a dead-zone read at ss moved by
   69 uV (-0.330 -> -0.398 mV) and still passed the settled check: the null there relaxes over
   seconds, as the wait was chosen for. Reverted.

The next clean-clone run, of 51ad6f8 (the settle bench's final value from its own transient, the
start-up bench at 0.1 us steps), took 40.8 min: offset samples 72 / 99 / 225 s on average, the
longest 1301 s at ff.

The clean-clone run of e5147db (the same circuit and benches) failed: that sample's dead-zone read
at ff (sample 16) passed the tester's hang guard of 1500 s of wall time while the machine also ran
other simulations, so one of the 90 offset samples gave no value (54 min, SIGNOFF FAIL). The
guard is in seconds, so the verdict depended on the machine's load. It is now 3600 s
(gralp/benchio.py, gralp/tester.py), about three times that read's 1140-1300 s on an idle
machine; no full CI run has been made with it yet. A guard by count (ngspice's own step or
iteration limits) would not depend on the load; it is not built.

Done next (doc/notes/ci-time-dead-zone.md): where the iterations of the dead-zone reads go, the
attempts to cut them with their counts, and the hang guard by a count of time points in place of
seconds.
