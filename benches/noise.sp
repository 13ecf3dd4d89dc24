Gralp input-referred noise over 1 Hz - 5 kHz at +-100 pA, 5 pF at pip
* .noise at the reading, cell model 1 at Vclamp +-100 mV (+-100 pA through the element); worst sign.
.include ../netlist/gralp.sp
.include fixture.inc
* code 32. The input is a 0 A current source Inz at pip (the tester's source, beside the
* fixture's own). irn = sqrt(integral of inoise_spectrum^2 over the band), integrated here from
* the spectrum (ngspice's inoise_total is not that integral on this circuit, doc/notes). Every
* device's .noise model counts: the element's shot noise, the 1 GOhm's thermal noise, the OTA's
* and the CMFB's noise.
.param vdd=3.3
Inz pcell vcmd dc 0 ac 1
.control
set numdgt=10
alterparam cell=1
alterparam code=32
alterparam cpip=5p
alterparam vclamp=0.1
reset
noise v(outp,outn) inz dec 20 1 5k
setplot noise1
let pin = inoise_spectrum*inoise_spectrum
let ipin = integ(pin)
let irn_pos_pa = sqrt(ipin[length(ipin)-1])*1e12
let pout = onoise_spectrum*onoise_spectrum
let ipout = integ(pout)
let onoise_pos_uv = sqrt(ipout[length(ipout)-1])*1e6
print irn_pos_pa onoise_pos_uv
alterparam vclamp=-0.1
reset
noise v(outp,outn) inz dec 20 1 5k
setplot noise3
let pin = inoise_spectrum*inoise_spectrum
let ipin = integ(pin)
let irn_neg_pa = sqrt(ipin[length(ipin)-1])*1e12
let pout = onoise_spectrum*onoise_spectrum
let ipout = integ(pout)
let onoise_neg_uv = sqrt(ipout[length(ipout)-1])*1e6
print irn_neg_pa onoise_neg_uv
let irn_pa = irn_neg_pa
if noise1.irn_pos_pa > irn_neg_pa
  let irn_pa = noise1.irn_pos_pa
end
print irn_pa
.endc
.end
