# The start-up bench stopped at the ff 0 C 3.0 V crossing

Seen in the crossings' run on the circuit of 9cabc60 (signoff sim of review/crossings.toml, schematic
with the extracted input pair): the start-up bench at ff_cold_lv stopped 24 us into the power-up
with "timestep too small" at the replica wells' substrate diode (douta), and printed no figure.

Cause: the solver's, not the circuit's. The run written out to the stop (scratch copy of the deck):
pip rises to 2.47 V with the supply and comes down at ~0.26 V/us onto vcmd, the diode reversed by
1.5 V throughout; nothing drives a junction forward. The same deck with 0.1 us steps at most, or
with reltol 1e-5, ran through: settle 54.1 us, ring 8e-5 mV at all three currents.

Fix (benches/startup.sp): 0.1 us steps at most, at every corner. The five crossings then gave
settle 54.1 - 63.5 us and rings of 4e-5 - 1.2e-4 mV (doc/crossings.md); the clean-clone run of
51ad6f8 gave 59.0 / 57.4 / 49.6 us at tt / ss / ff, as with 0.2 us steps within 0.05 us.
