# An offset sample stopped where ngspice exited 1 after a failed fallback

Seen in signoff sim of the offset bench at ss (2 samples, schematic with the extracted input
pair), once the tester ran one deck a run of groups (doc/notes/tester-seeded-operating-points.md):
sample 1 stopped with "ngspice exited with 1". Its first deck, code 0 at Vclamp -100 mV from
rest, failed gmin and source stepping, and its transient-op fallback failed too ("timestep too
small" at a replica-well junction diode).

Cause: ngspice exits with 1 when a deck's last analysis failed. In a batch of many groups the
failed group was seldom the last, so the exit status was 0 and the group was read again as a
tester reads it; in a deck of one group it is always the last, and the tester took the exit
status as a failure of the whole run.

Fix (gralp/tester.py, _ngspice): an exit status of 1 stands where the log's only faults lie in
groups whose operating point fell back (those groups are read again); any fault elsewhere, or
another exit status, still fails the run. Test: tests/test_ngspice.py,
test_failed_fallback_with_exit_status_1_is_read_again (and the same exit without a fallback
fails). The same sample, run again by the bench in a scratch folder, ran to its end: code 37,
trimmed 0.355 mV.
