* Stand-in for the macro, for the tester plumbing tests: ideal elements with a known pipette
* error, reading and references; gralp_channel on the channel's 13 pins, gralp with the references.
*   e       = E0 + TC (T - 27 C) + KV (vdd - 3.3 V) - STEP (code - 32) + MM
*   reading = 2 (Vlog + e - DCM),  Vlog = nVT_s asinh(I / (2 Is_s)), s = sign(I)
* where I is the current out of pip, code is read back from the trim pins (bit k = vdd or 0;
* the division holds off while a transient ramps vdd up from 0)
* and MM = 1 nV x agauss(0, 1, 1) is the mismatch sample, drawn by the header's seed.
* asinh(I / (2 Is)) equals ln(|I| / Is) to 1e-11 for |I| >= 10 pA.
.param standin_e0=1.3m standin_step=0.18m standin_tc=10u standin_kv=1m
.param standin_mm='1n*agauss(0, 1, 1)'
.param standin_nvtp=38m standin_isp=1e-16 standin_nvtn=34m standin_isn=3e-16 standin_dcm=0.2

.subckt gralp_channel vdd vss vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5
* the reference current input: 2 uA into 300 kOhm
Rib ibias vss 300k
* the trim code read back from the pins
Bcode code vss V = (v(trim0,vss) + 2*v(trim1,vss) + 4*v(trim2,vss) + 8*v(trim3,vss)
+ + 16*v(trim4,vss) + 32*v(trim5,vss)) / max(v(vdd,vss), 1)
Rcode code vss 1Meg
* the clamp: pip held at vcmd + e by an ideal source; Vsense carries the current out of pip.
* pip and the outputs follow the supply while it ramps from 0 (a transient from power-up), and
* stand at their values from vdd = 2.5 V up.
Bpip pint vss V = min(v(vdd,vss)/2.5, 1) * (v(vcmd,vss) + standin_e0 + standin_tc*(temper-27)
+ + standin_kv*(v(vdd,vss)-3.3) - standin_step*(v(code,vss)-32) + standin_mm)
Vsense pint pip 0
* the reading, split about 1.5 V
* (below |I| = 0.5 pA the law is a straight line through zero that meets it there, so that a
* transient through I = 0 does not meet the log law's slope of nVT/(2 Is) at zero; every
* point that the tests check has |I| >= 1 pA)
.param standin_ik=5e-13
Blog vlog0 vss V = i(Vsense) >= standin_ik ? standin_nvtp*asinh(i(Vsense)/(2*standin_isp))
+ : i(Vsense) <= -standin_ik ? standin_nvtn*asinh(i(Vsense)/(2*standin_isn))
+ : i(Vsense) >= 0 ? standin_nvtp*asinh(standin_ik/(2*standin_isp))*i(Vsense)/standin_ik
+ : standin_nvtn*asinh(standin_ik/(2*standin_isn))*i(Vsense)/standin_ik
Rlog vlog0 vlog 1k
Clog vlog vss 1p
Bp outp0 vss V = min(v(vdd,vss)/2.5, 1) * (1.5 + (v(vlog,vss) + v(pip,vcmd) - standin_dcm))
Bn outn0 vss V = min(v(vdd,vss)/2.5, 1) * (1.5 - (v(vlog,vss) + v(pip,vcmd) - standin_dcm))
* 1 kOhm at each output, so that the reading's 2 pF is not driven by an ideal source (a transient
* from power-up); at DC no current flows in them
Rop outp0 outp 1k
Ron outn0 outn 1k
.ends gralp_channel

* the references of copies that follow the stand-in's law exactly, at the designed numbers:
*   V_s = nVT_s ln(Iref M_s / Is_s), dV_s = nVT_s ln K, Iref = 20 nA, K = 30, M_p = 1/2, M_n = 1/20,
* about refc = 1.2 V, so that the referenced readout's c_s is e - DCM
.param standin_iref=20n standin_k=30 standin_mp=0.5 standin_mn=0.05
.subckt gralp vdd vss vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5
+ refp refpk refn refnk refc
Xch vdd vss vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 gralp_channel
Brc rc0 vss V = 1.2
Brp rp0 vss V = 1.2 + standin_nvtp*ln(standin_iref*standin_mp/standin_isp)
Brpk rpk0 vss V = 1.2 + standin_nvtp*(ln(standin_iref*standin_mp/standin_isp) + ln(standin_k))
Brn rn0 vss V = 1.2 - standin_nvtn*ln(standin_iref*standin_mn/standin_isn)
Brnk rnk0 vss V = 1.2 - standin_nvtn*(ln(standin_iref*standin_mn/standin_isn) + ln(standin_k))
Rrc rc0 refc 1k
Rrp rp0 refp 1k
Rrpk rpk0 refpk 1k
Rrn rn0 refn 1k
Rrnk rnk0 refnk 1k
.ends gralp
