# The dead-zone reads: Newton's failed tries, and the tester's guard by count

Failure: the offset bench's samples at ff took 72 to 1140 s each (signoff sim of the offset bench at
ff, 16 samples, 8 cores: 22.6 min wall, 59 CPU-minutes), and CI ran at 41 min and ~226
CPU-minutes against its aim of 30 min and 150. The tester's hang guard was 3600 s of wall time,
so a slow read on a loaded machine could fail a sample (the clean-clone run of e5147db did).

Where the time went, read from ngspice's own counts (rusage) on copies of the samples' decks:
- Each sample read three dead-zone points (cell models at Vclamp 0): twice at the trimmed code
  (cell models 1 and 2) and once at code 32 (cell model 1). Each first tried a DC sweep from
  +20 mV, whose operating point failed at ff and fell back (20-35 s a try), and was then read
  after the tester's 3 s wait, from an operating point at +20 mV solved from rest by gmin stepping
  (1852 Newton iterations, 2.6 s). In a fast sample (ff sample 1, 122 CPU-s) these were 71 s.
- The 3 s wait itself: ff sample 3's read took 1928 tries of a time point, 470 of them rejected,
  and 58505 Newton iterations (104 s); sample 6's 9220 tries, 2297 rejected, 266865 iterations
  (481 s). ngspice raises every Newton limit below 100 to 100 (niiter.c), so each failed try costs
  100 iterations: most of the iterations are failed tries, not accepted points.
- The waveform of sample 6's read (all nodes written out, and e, the reading and xn plotted): one
  overshoot of ~50 us after the command's step at 1 ms, then flat, no ring; over the second half
  of the wait e moves 2.4 nV, the reading 12 uV and xn 6 uV. From 1 s on, with every node quiet to
  its tolerance, the step grows 114, 227, 455, 909 us, fails near 1.8 ms and is cut by 8, over and
  over; the step is held by Newton failing at large steps once the null has settled, not by the
  truncation error.

Which part of the circuit costs the iterations (sample 3, each a scratch copy):
| change | iterations | s | e, mV |
|---|---|---|---|
| as built | 58505 | 104 | 0.477623 |
| abstol 1e-14 (1e-12) | 21983 (13489) | 38 (26) | 0.477602 (0.477604) |
| vntol 1e-4 | 48799 | 80 | 0.477607 |
| reltol 1e-3 | 46252 | 77 | 0.477607 |
| the replica wells' substrate diodes left out | 1118 | 5 | 0.493718 |
| the same diodes' 1.935 pA from an ideal current source | 71426 | 148 | 0.477615 |
| method=trap | 33044 | 68 | 0.477605 |

No tolerance takes the tries under 23 iterations each, so no single unknown's tolerance holds
them. Leaving the substrate diodes out is fast only because it moves the net leakage into pip by
1.9 pA and so takes the element out of the dead zone; their current from an ideal source is as
slow as the diodes (so are 1e-12 S shunts on every node, which do the same). The cost is the dead
zone's state itself, where both elements carry femtoamperes and the OTA's gain of ~5000 turns a
microvolt at pip into millivolts at xp: Newton converges on it only at small steps. No single node
was isolated: ngspice names a node only when the step reaches its minimum (delmin); two runs of
sample 6's read with delmin raised to 0.4 and 0.8 ms had not stopped after 8 minutes and were
ended, so they named none.

Fix (gralp/tester.py), as kept:
1. A dead-zone point with no solved state at all is read after its wait at once.
2. The read's operating point at +20 mV stays solved from rest. Started from the nearest solved
   state (.nodeset, which wrnodev writes to 6 digits), ff sample 3's first read took 273 s in
   place of 86 (the same deck run alone both ways, by the trapezoidal rule): the read's cost follows the start's last
   digits, not its distance.
3. A sweep that starts from a solved state leads in by 2 steps of 1 mV, not 10 (still 10 from
   rest): 57 Newton iterations a typical deck of the search, was 73.
4. The hang guard is a count: every read's transient stops after MAX_TIME_POINTS time points
   (ngspice's `stop after`), and a read that stops short of its wait fails with that reason. The
   slowest read seen took 12580 points; the limit is 100000. No guard in seconds is left.

Controlled runs (with the trapezoidal wait, since dropped), the offset bench alone on 16 samples
with 8 cores (signoff sim ... --samples 16
-j 8; bash's time, user + sys of every process under it), the code before this change against
the code as kept:
| corner | before, CPU-s | as kept, CPU-s |
|---|---|---|
| tt | 1413 | 1289 (-9 %) |
| ss | 1726 | 1706 (-1 %) |
ff was not run so.

Tried and not kept (iterations summed over one sample's decks, unless said):
- The dead-zone wait integrated by the trapezoidal rule (.option method=trap in that deck alone).
  ff sample 6: 15677 iterations, 634 tries, 39-52 s (gear: 266865 and 481 s), e 0.113836 mV
  against gear's 0.113871; ff sample 16: 212 s (its gear read took 1140-1300 s in the clean-clone
  runs); but a read at tt (sample 27) took 20053 iterations against gear's 18225, and in the
  clean-clone run of e1cb7f0 (tt samples 98 s on average, at most 173; ss 102, at most 273; ff
  183, at most 409) ff sample 21's first dead-zone read was still running after 27 minutes, near
  the sign-off's 30 minutes for one run, when that run was stopped. Its cost is as little
  predictable as gear's, and its worst was worse.
- A sweep down into the dead zone that gives up at once where Newton fails (.option
  gminsteps=0 srcsteps=0 in that deck): at ff sample 1 its failure cost 798 iterations, not
  10496, but at ss the sweep that gmin stepping would have solved became a read at 0 C: the
  offset bench on 16 ss samples took 2274 CPU-s against 1706 without it; and where the sweep
  fails at a later step (ff sample 3, a transient op at vcmd 1.502 V ending in "timestep too
  small" at the replica wells' diode) its failure cost ~36000 iterations either way (not mended).
  The same for a dead-zone point solved from a dead-zone state: at tt gmin stepping solves it
  (2088 iterations, sample 3), and giving up led to a read of ~2 minutes.
- Every dead-zone point read after its wait, no sweep first: tt sample 1 12909 iterations
  against 7673 (at tt the sweep converges); the figures stayed the same to the nanovolt but
  untrimmed0_mv (ff samples 1, 4, 7: 0.043121 / -0.566592 / 0.230962 mV, were 0.0431688 /
  -0.566593 / 0.231).
- No sweep into the dead zone from a state of other conditions (the 27 C trim's): ss sample 1
  over 50000 iterations against 13650 (at ss that sweep converges; the read at 0 C is slow).
- The corner's points of each cell model in the order +100 mV, 0, -100 mV, so that the sweep
  starts from a state at the corner's own conditions: ss sample 1 15700 against 13650, and ff
  sample 3's sweep still failed at its later step (37941 iterations).
- A seed from the nearest state for the read's operating point (item 2).

## Later attempts (after the clean-clone run of 0d8e479)

Where the rest of a sample's time goes (scratch profiler: each deck's Newton iterations from
ngspice's rusage, and its CPU time; the offset bench alone on one sample, on the headers and
cells of the clean-clone run of 0d8e479, schematic): tt sample 1, 32 DC
decks, 3867 iterations, 46 CPU-s; ff sample 1, 34 decks, 19986 iterations, 95 CPU-s, of which
two sweeps into the dead zone that failed (8792 and 7139 iterations) and three dead-zone reads
(9301). A deck of the search costs ~1.3-1.6 s for 34-60 iterations: loading the deck is 0.9 s
(0.45 s of it the corner's model libraries, 0.5 s subcircuit and parameter expansion), an
iteration ~2 ms. Within one ngspice run every analysis starts again from its junctions'
initial values (a second identical dc sweep took the same 2193 iterations as the first), so
only a deck's .nodeset carries a state; alter without reset kept ~50 iterations an analysis
from the deck's seed.

6. The dead-zone read's largest step capped (tran's tmax), on the slowest read seen (ff sample
   16, code 32, cell model 1, Vclamp 0; its deck from the clean-clone run of 0d8e479), each the
   same deck run alone: as built (tmax 30 ms)
   1502 s, 16760 time points, 4180 rejected, 479912 iterations, e 0.768280 mV; tmax 3 ms 736 s;
   tmax 1 ms 347 s, 6003 points, 892 rejected, 120050 iterations, e 0.768258 mV; tmax 0.3 ms
   954 s (17998 points, 2492 rejected: Newton fails at small steps too); gear of order 1
   (maxord 1) 706 s. On a typical read (ff sample 1's, 13.3 s, 220 points, 3846 iterations) tmax
   1 ms took 384 s: the cap makes the typical read thirty times slower for a slow read four times
   faster. Not kept.
7. Current-source points at one Vclamp as one DC sweep of a log source (the fixture's Bilog,
   ilog 10^v(lgi) A, swept in quarter decades from above the largest current down): the
   function bench's 102 readings are 6 sweeps, not 102 decks: 58 s at tt in place of 214 s,
   reading_err_pct 1.067 % (1.09 % before, the same points solved from their neighbours). Kept
   (gralp/tester.py, current groups). The offset bench gains little (its fit points only).
8. logref's ~170 devices kept out of the benches that measure the channel alone
   (doc/notes/logref-in-the-macro.md): the whole macro costs 1.75 times the channel.
