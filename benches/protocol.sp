Gralp voltage-clamp protocol on cell model 2 from a supply ramp
* Conditions (architecture, rows and benches: protocol): cell model 2 (5 MOhm pipette into
* Rm 120 MOhm || Cm 228 pF) with 5 pF at pip; the supply and the 2 uA reference ramp from 0
* in 10 us while the cell starts at its -70 mV state (Cm's initial voltage, uic); Vclamp
* -70 mV for 12 ms, +30 mV for 12 ms, -70 mV for 12 ms, with 10 us edges; code 32.
* The reading is decoded with the deck's own two-point fit at Vclamp 0 (DC points at +-100 pA
* and +-10 nA from the current source, before the transient). Samples at 1, 2 and 4 tau after
* each step and at the end of each hold, tau = (5 MOhm || 120 MOhm) x 228 pF = 1.094 ms; the
* figures (gralp.protocol) come from protocol.txt: the worst reading error, the hold-1 current
* (a miss of -0.56 nA by more than 5% fails) and the current just after the first step (it
* must have reversed).
.include ../netlist/gralp.sp
.include fixture.inc
.param vdd=3.3
.control
set numdgt=10
save v(outp) v(outn) i(vipip)
echo "kind t target i_true reading" > protocol.txt
alterparam cell=0
alterparam code=32
alterparam cpip=5p
alterparam vclamp=0
foreach it 1e-10 1e-8 -1e-10 -1e-8
  alterparam iin=$it
  reset
  op
  let ik = i(vipip)
  let rk = v(outp) - v(outn)
  echo "fit 0 $it $&ik $&rk" >> protocol.txt
end
alterparam cell=2
alterparam iin=0
alterparam vclamp=-0.07
alterparam vcm0=-0.07
reset
let vsup = @vdd[dc]
alter @vdd[pwl] = [ 0 0 10u $&vsup ]
alter @iib[pwl] = [ 0 0 10u 2u ]
alter @vcmd[pwl] = [ 0 1.43 12m 1.43 12.01m 1.53 24m 1.53 24.01m 1.43 ]
tran 20u 36m uic
let rd = v(outp) - v(outn)
let ip = i(vipip)
foreach ts 0 12m 24m
  foreach k 1 2 4
    let tk = $ts + $k*1.0944m
    set tks = "$&tk"
    meas tran rk find rd at=$tks
    meas tran ik find ip at=$tks
    echo "sample $tks 0 $&ik $&rk" >> protocol.txt
  end
  let tk = $ts + 11.99m
  set tks = "$&tk"
  meas tran rk find rd at=$tks
  meas tran ik find ip at=$tks
  echo "end $tks 0 $&ik $&rk" >> protocol.txt
end
.endc
.end
