* Stand-in for the top subcircuit gralp, for the tester plumbing tests: ideal elements with a
* known pipette error and reading, on the macro's 13 pins.
*   e       = E0 + TC (T - 27 C) + KV (vdd - 3.3 V) - STEP (code - 32) + MM
*   reading = 2 (Vlog + e - DCM),  Vlog = nVT_s asinh(I / (2 Is_s)), s = sign(I)
* where I is the current out of pip, code is read back from the trim pins (bit k = vdd or 0)
* and MM = 1 nV x agauss(0, 1, 1) is the mismatch sample, drawn by the header's seed.
* asinh(I / (2 Is)) equals ln(|I| / Is) to 1e-11 for |I| >= 10 pA.
.param standin_e0=1.3m standin_step=0.18m standin_tc=10u standin_kv=1m
.param standin_mm='1n*agauss(0, 1, 1)'
.param standin_nvtp=38m standin_isp=1e-16 standin_nvtn=34m standin_isn=3e-16 standin_dcm=0.2

.subckt gralp vdd vss vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5
* the reference current input: 2 uA into 300 kOhm
Rib ibias vss 300k
* the trim code read back from the pins
Bcode code vss V = (v(trim0,vss) + 2*v(trim1,vss) + 4*v(trim2,vss) + 8*v(trim3,vss)
+ + 16*v(trim4,vss) + 32*v(trim5,vss)) / v(vdd,vss)
Rcode code vss 1Meg
* the clamp: pip held at vcmd + e by an ideal source; Vsense carries the current out of pip
Bpip pint vss V = v(vcmd,vss) + standin_e0 + standin_tc*(temper-27)
+ + standin_kv*(v(vdd,vss)-3.3) - standin_step*(v(code,vss)-32) + standin_mm
Vsense pint pip 0
* the reading, split about 1.5 V
Blog vlog vss V = i(Vsense) > 0 ? standin_nvtp*asinh(i(Vsense)/(2*standin_isp))
+ : standin_nvtn*asinh(i(Vsense)/(2*standin_isn))
Rlog vlog vss 1Meg
Bp outp vss V = 1.5 + (v(vlog,vss) + v(pip,vcmd) - standin_dcm)
Bn outn vss V = 1.5 - (v(vlog,vss) + v(pip,vcmd) - standin_dcm)
.ends gralp
