* Header for the tester plumbing tests: no kit models; the conditions of a cold, low-supply
* corner, so that the trim at 27 C and 3.3 V is an override of both.
.temp 0
.param vdd=3.0
.option seed=11 reltol=1e-7 abstol=1e-18 vntol=1e-12
