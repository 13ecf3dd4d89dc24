# The settle bench took a false final value at ss

Seen in the datasheet's settling plot made from the clean-clone run of 9cabc60 (doc/plots.py):
at ss the band about the final value was +-542.8 mV, not ~2.4 mV, and the row read 62 us. The
reading itself slewed and settled at -1.05 V by ~140 us, as before; the bench's final value was
-0.503 V. The row was met on a figure that was not the circuit's, and signoff's note that the
settle bench had an operating point from ngspice's transient fallback was the only sign in the
run's text.

Cause: the bench took its final value and its band from two DC operating points, at -10 nA and
-10.5 nA, each solved from rest. On the element MN's side at ss, Newton fails from rest and
ngspice's transient fallback ends on a false state (design review R4); with logel's wells from one
offset it did so here, 0.55 V off the settled reading. Before that change the same ops had held.

Fix (benches/settle.sp): the final value and the band come from the run's own transient: the
reading at 690 us, after the reversal has settled (its drift over the 90 us before must stay
under a tenth of the band, else the row reads 690 us), and its change when the current then
steps a further 5 %, to -10.5 nA, read at 1 ms. `signoff sim signoff/gralp.toml settle --corner
tt,ss,ff` (schematic, 9cabc60 with the fix): 106.8 / 140.2 / 69.9 us, bands 2.61 / 2.38 / 2.96 mV
(the DC points' bands before the wells changed: 2.60 / 2.38 / 2.96 mV). doc/plots.py checks the
plot's data against the printed figure over the same window.
