Gralp common-mode step: outn's error when the command steps by 100 mV, up and back
* Conditions: supply and 2 uA reference ramp from rest (uic) in 10 us; cell 0 at +10 pA; Vclamp 0
.include ../netlist/gralp.sp
.include fixture.inc
Xdut vdd 0 vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 gralp_channel
.param vdd=3.3
.control
set num_threads=1
set numdgt=6
save v(outp) v(outn) v(vcmd)
alterparam cell=0
alterparam code=32
alterparam iin=10p
reset
let vsup = @vdd[dc]
alter @vdd[pwl] = [ 0 0 10u $&vsup ]
alter @iib[pwl] = [ 0 0 10u 2u ]
* the command (bath + Vclamp) steps up by 100 mV at 400 us and back at 600 us, 10 us edges
alter @vcmd[pwl] = [ 0 1.5 400u 1.5 410u 1.6 600u 1.6 610u 1.5 ]
tran 0.2u 800u 0 0.2u uic
* en = outn - (2 vcmd - outp): outn's distance from the mirror of outp that the common-mode loop
* holds it at, twice the outputs' common-mode error. The clamp moves outp (by 1 + Cpip/Cf times
* the step at small currents) and outn follows it, so en, not outn itself, is the common-mode
* path's response. For each step, ef is en's mean over the 20 us before the next event.
*   overshoot_pct  en's largest distance from ef from the edge on, in % of the 200 mV that
*                  2 vcmd steps by; the worse step
*   settle_us      from the edge's start until en stays within 2 mV of ef (2 mV of the reading);
*                  the worse step; still outside 20 us before the next event reads 1000
*   pre_pp_mv      en's peak-to-peak over the 50 us before the first edge (the macro settled)
let en = v(outn) - 2*v(vcmd) + v(outp)
meas tran pre_hi max en from=350u to=400u
meas tran pre_lo min en from=350u to=400u
meas tran ef1 avg en from=580u to=600u
meas tran hi1 max en from=400u to=600u
meas tran lo1 min en from=400u to=600u
meas tran ef2 avg en from=780u to=800u
meas tran hi2 max en from=600u to=800u
meas tran lo2 min en from=600u to=800u
let ov1 = max(hi1 - ef1, ef1 - lo1)
let ov2 = max(hi2 - ef2, ef2 - lo2)
let overshoot_pct = 100*max(ov1, ov2)/0.2
let tt = time
let w1 = (tt ge 400u) * (tt lt 600u)
let w2 = tt ge 600u
let t1 = vecmax(w1*(abs(en - ef1) gt 2m)*tt)
let t2 = vecmax(w2*(abs(en - ef2) gt 2m)*tt)
let settle_us = max(t1 - 400u, t2 - 600u)*1e6
if t1 ge 580u or t2 ge 780u
  let settle_us = 1000
end
let pre_pp_mv = 1e3*(pre_hi - pre_lo)
print overshoot_pct settle_us pre_pp_mv
.endc
.end
