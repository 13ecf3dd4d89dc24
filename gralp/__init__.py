"""Gralp production trim: offset-code search, log-law fit, trim record and readout.

Gralp is a voltage clamp whose feedback is a pair of anti-parallel subthreshold transistors, so
the whole-cell current I becomes the signed logarithmic reading

    outp - outn = 2 (Vlog + e - dcm),   Vlog = s n_s VT ln(|I| / Is_s),   s = sign(I).

Modules: tester (the batch interface to a tester or to ngspice), trim (code search and the
procedure), fit (n and Is per polarity), record (the trim record), readout (reading to current),
offset and function (the sign-off benches), benchio (their environment and output), conformity
and protocol (the post steps of those decks).
"""

__version__ = "0.1.0"
