* Header for the tester plumbing tests: the same mismatch sample as standin_header.inc (seed 11)
* at 27 C and 3.3 V, to compare with an override of that header.
.temp 27
.param vdd=3.3
.option seed=11 reltol=1e-7 abstol=1e-18 vntol=1e-12
