# The tester took a reading that was still moving

Seen in `make transient-trim` (the trim search with every point read as a tester reads it,
schematic, tt): the fit's +100 pA point read -0.115 V, the wrong sign, and the trim stopped on
its own check. The point's e and current had passed the tester's test of having settled.

Cause: a point read from power-up on the current source has its reading cross the element's dead
zone on Cf, about 1 pF x 1 V / I, 10 ms at 100 pA; the tester waited 3 ms and judged the point
settled on e and the current alone, which settle within microseconds of the ramp.

Fix (gralp/tester.py): such a point waits 30 ms, and the reading must also have moved by less
than 0.5 mV (1 % of the current) over the second half of the wait; a reading still moving is a
tester error (tests/test_ngspice.py: a stand-in whose reading drifts by 1 V/s). On the cell
models, whose readings no figure uses, only e and the current are judged. The transient trim
then gave the DC search's code and figures (README, design-review runs).
