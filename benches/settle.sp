Gralp settling after the input reverses from +10 nA to -10 nA, 5 pF at pip
* The source steps from +10 nA to -10 nA with a 1 us edge at 20 us; Vclamp 0; code 32.
.include ../netlist/gralp.sp
.include fixture.inc
* The band is the change of the reading for a 5% change of the current, from two DC points of
* the same deck at -10 nA and -10.5 nA. t_us is the time from the middle of the edge until the
* reading last leaves the band about its final DC value; a reading that never enters the band
* gives the run's length. The reading and the current out of pip against time go to
* settle_reading.txt in the run's folder (for the datasheet's plot).
.param vdd=3.3
* the step: Ibase (DC +10 nA, altered for the DC points) plus Istep (0 -> -20 nA)
Ibase pcell vcmd dc 10n
Istep pcell vcmd dc 0 pwl(0 0 20u 0 21u -20n)
.control
set numdgt=10
save v(outp) v(outn) i(vipip)
alterparam cell=0
alterparam iin=0
alterparam code=32
alterparam cpip=5p
reset
alter ibase dc=-10n
op
let rfin = v(outp) - v(outn)
set rfin = "$&rfin"
alter ibase dc=-10.5n
op
let r105 = v(outp) - v(outn)
let band_mv = abs(r105 - $rfin)*1e3
set band = "$&band_mv"
print band_mv
alter ibase dc=10n
tran 1u 620u
let rd = v(outp) - v(outn)
let ipip = i(vipip)
set wr_singlescale
set wr_vecnames
wrdata settle_reading.txt rd ipip
let outside = abs(rd - $rfin) gt $band*1e-3
let tlast = vecmax(outside*time)
let t_us = (tlast - 20.5u)*1e6
if tlast >= 619u
  let t_us = 620
end
let rstart = rd[0]
let rfin_v = $rfin
print rstart rfin_v t_us
.endc
.end
