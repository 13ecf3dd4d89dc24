# Every tester point paid for an operating point from rest

Seen in the clean-clone .ci/run of commit 00b7c4f: the offset bench's 90 samples took 55 of the
run's 67 minutes of rows, 150-700 s a sample. Each point's DC sweep began with an operating point
from rest, which took ngspice's dynamic gmin stepping (~2000 Newton iterations, ~4 s at tt; a
deck of one sample, 13 points, ran 56 s) for a sweep of 11 points that took well under a second.
At ss and ff some from-rest points failed altogether and were read again with the tester's wait
(the element MN's side at ss after ~100 s of gmin and source stepping and a transient op; the dead
zone at 70 C).

Fix (gralp/tester.py): ngspice writes each sweep's end state (wrnodev), and a later sweep starts
from the nearest state of the same work folder as .nodeset: the element's current of the same
sign within a decade, Vclamp within 0.25 V, this tester's temperature and supply first; less the
nodes that the trim code sets (with them held at another code's values the op fell back to gmin
stepping). A current-source point farther than a decade from every state is reached by a DC
sweep of the source from the nearest one (a bridge); a cell model's point on the MN side with no
state is read at once as a tester reads it (~8 s), and that read's settled end is kept as a
state; a dead-zone point starts from a dead-zone state of its cell model where there is one.
From a state the operating point takes ~13 iterations.

Runs (signoff sim of the offset bench, schematic with the extracted input pair; and the bench
under a timer in a scratch folder for sample 1):
- tt sample 1: 158 s -> 61 s; ss sample 1: 266 s -> 97 s. Same code and, to 1 nV, the same
  figures (trimmed 0.316825 mV at tt; 0.355182 mV at ss).
- ff sample 2: 330 s: its dead-zone points still fall back at 70 C, from a state too, and their
  reads with the tester's 3 s wait take 11-207 s each. Not solved.
- function bench at tt: 582 s -> 309 s; 1.118 % (1.10 % before: its worst point, -10 pA at
  +100 mV, is now a DC solution from a state where it was a settled transient read).

Clean-clone .ci/run of commit c8d6049 (8 cores, loaded): 38 min (67 before); the offset samples
took 102 / 128 / 186 s on average at tt / ss / ff (max 133 / 222 / 432 s), ~12500 core-seconds
against ~21400; the rows ran 2028 s, the last ~350 s of them the loop, supply and function
benches on a few cores after the offset bench.

Further attempts on the time, each run once and recorded here:
- The deck's first group takes its parameters from the deck's text instead of alterparam and a
  reset (10 resets of this circuit took 7.7 s): a seeded deck still takes ~1.4 s unloaded
  (0.45 s to load, 0.4 s of analysis, the rest in setting the circuit up), so a sample at tt took
  65 s against 61 s. Kept (no reset in the common case; same figures), no gain measured.
- The loop bench with a 100 us transient-op fallback (its search never takes an unsettled
  fallback): loop at ff 301 s unloaded with the same figures; the time is in its 39 ops from
  rest (11 true-gmin and 20 source-stepping attempts) and 14 AC runs, which a deck cannot seed.
  Not kept.
- The supply bench's -100 nA transient with trtol 50: 168 s against 176 s, same figure. Not kept.

What is left, as analysed: ngspice's start and circuit set-up, ~1 s of each of the ~37 decks of a
sample; the dead-zone points at ff, whose operating points fail at 70 C even from a dead-zone
state and whose reads with the tester's 3 s wait take 11-207 s; and the loop bench's ops, which
would need the tester's seeds (a bench of its own in Python) to start anywhere but from rest.

Clean-clone .ci/run of commit 308e455 (the first group without a reset, an MN-side point with no
state read at once, and the model bench added): 26.5 min on 8 cores, rows 1385 s; the offset
samples 66 / 76 / 145 s on average at tt / ss / ff (max 103 / 141 / 325 s), ~8600
core-seconds. Under a full machine a reset evidently cost more than the 65 s against 61 s of
the single-sample timing above suggested. The specification's aim of 30 minutes is met.
