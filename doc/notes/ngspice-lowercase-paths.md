# In a folder with capitals, the tester wrote no states and two benches no data

Seen in a clean-clone .ci/run in a folder made by mktemp (/tmp/tmp.U3Wnb2bBi2, commit c96b7b7):
the offset samples took ~205 s each against 66-76 s in clones under /tmp/ci2 and /tmp/ci3, and
their states folders were empty. The run was stopped.

Cause: ngspice lower-cases the words of a control line, quoted ones too: `wrnodev
/tmp/tmp.U3Wnb2bBi2/.../deck_1.ic` wrote to /tmp/tmp.u3wnb2bbi2/..., which does not exist, and
said nothing. The tester then had no states to seed from; the noise bench (wrnodev) and the model
bench (wrdata) would have failed for want of their files. The clones that passed had lower-case
paths throughout.

Fix (commit 2e7ce93): every file ngspice writes is named relative to the work folder, where
ngspice runs (gralp/tester.py _here, gralp/noise.py, gralp/modelbench.py). Tests: the tester's
states and the noise bench in work folders with capitals (tests/test_ngspice.py,
test_states_in_a_folder_with_capitals; tests/test_noise.py).
