Gralp power-up: the outputs' settling and any ring left after a 10 us supply ramp
* Conditions: supply and 2 uA reference ramp from rest (uic) in 10 us; cell 0 at 0, +10 pA, +100 nA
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
* The signals, over a 400 us run:
*   en    outn - (2 vcmd - outp): outn's distance from the mirror of outp that the common-mode
*         loop holds it at (twice the outputs' common-mode error); it enters the reading 1:1.
*   outp  at +100 nA only: there the element follows in under a microsecond. At 0 and +10 pA
*         outp relaxes onto its dead-zone point along the element's logarithmic tail for
*         milliseconds (no fixed band is ever met), and outn mirrors it, so en stays put.
* Final values: means over the last 20 us. settle_us: the time from the end of the ramp
* (10 us) until en stays within 2 mV of its final value (2 mV of the reading, 4% of the
* current) and, at +100 nA, outp within 1 mV (2 mV of the reading); a signal that is still
* outside at 380 us reads 1000. ring_mv: en's peak-to-peak over the last 100 us. A run that
* stops short, or none at all, reads 1000 for both. The worst over the three currents is printed.
set worst_settle = 0
set worst_ring = 0
foreach ii 0 10p 100n
  alterparam iin=$ii
  destroy all
  let settle = 1000
  let ring = 1000
  reset
  let vsup = @vdd[dc]
  alter @vdd[pwl] = [ 0 0 10u $&vsup ]
  alter @iib[pwl] = [ 0 0 10u 2u ]
* 0.1 us steps at most: with 0.2 us the power-up at ff, 0 C, 3.0 V (a crossing) stopped on
* 'timestep too small' at the replica wells' diode as pip came down onto vcmd
  tran 0.1u 400u 0 0.1u uic
  let tt = time
  let nt = length(tt)
  let en = v(outn) - 2*v(vcmd) + v(outp)
  let last = tt gt 380u
  let late = tt gt 300u
  let efin = mean(en*last)/mean(last)
  let pfin = mean(v(outp)*last)/mean(last)
  let outside = abs(en - efin) gt 2m
  if $ii = 100n
    let outside = outside + (abs(v(outp) - pfin) gt 1m)
  end
  let tlast = vecmax((outside gt 0)*tt)
  let settle = (tlast - 10u)*1e6
  if tlast ge 380u
    let settle = 1000
  end
  let ring = 1e3*(vecmax(en*late + (1 - late)*en[nt - 1]) - vecmin(en*late + (1 - late)*en[nt - 1]))
  if tt[nt - 1] lt 399.9u
    let settle = 1000
    let ring = 1000
  end
  echo "at $ii A: settle_us $&settle ring_mv $&ring"
  if settle > $worst_settle
    set worst_settle = "$&settle"
  end
  if ring > $worst_ring
    set worst_ring = "$&ring"
  end
end
let settle_us = $worst_settle
let ring_mv = $worst_ring
print settle_us ring_mv
.endc
.end
