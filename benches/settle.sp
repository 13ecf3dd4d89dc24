Gralp settling after the input reverses from +10 nA to -10 nA, 5 pF at pip
* The source steps from +10 nA to -10 nA with a 1 us edge at 20 us; Vclamp 0; code 32.
.include ../netlist/gralp.sp
.include fixture.inc
Xdut vdd 0 vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 gralp_channel
* The final value and the band come from the same run: the reading at 690 us (its drift over the
* last 90 us before must be under a tenth of the band), and its change when the current then steps
* by a further 5 %, to -10.5 nA, read at 1 ms. (Two DC operating points at -10 and -10.5 nA from
* rest landed on a false state at ss, 0.55 V off the settled reading.) t_us is the time from the
* middle of the edge until the reading last leaves the band about its final value, before 690 us;
* a reading that never enters the band, or still drifts, gives 690. The reading and the current
* out of pip against time go to settle_reading.txt in the run's folder (the datasheet's plot).
.param vdd=3.3
* the step: Ibase (DC +10 nA) plus Istep (0 -> -20 nA, then the band's further -0.5 nA)
Ibase pcell vcmd dc 10n
Istep pcell vcmd dc 0 pwl(0 0 20u 0 21u -20n 700u -20n 701u -20.5n)
.control
set numdgt=10
save v(outp) v(outn) i(vipip)
alterparam cell=0
alterparam iin=0
alterparam code=32
alterparam cpip=5p
reset
tran 1u 1000u
let rd = v(outp) - v(outn)
let ipip = i(vipip)
set wr_singlescale
set wr_vecnames
wrdata settle_reading.txt rd ipip
meas tran rfin find rd at=690u
meas tran r600 find rd at=600u
meas tran r105 find rd at=1000u
let band_mv = abs(r105 - rfin)*1e3
let drift_mv = abs(rfin - r600)*1e3
print band_mv drift_mv
let outside = (abs(rd - rfin) gt band_mv*1e-3) * (time lt 690u)
let tlast = vecmax(outside*time)
let t_us = (tlast - 20.5u)*1e6
if tlast >= 689u
  let t_us = 690
end
if drift_mv > 0.1*band_mv
  let t_us = 690
end
let rstart = rd[0]
let rfin_v = rfin
print rstart rfin_v t_us
.endc
.endc
.end
