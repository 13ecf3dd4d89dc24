Gralp voltage-clamp protocol on cell model 2 from a supply ramp
* Cell model 2 with 5 pF; Vclamp -70, +30, -70 mV for 12 ms each; decoded with the deck's own fit.
.include ../netlist/gralp.sp
.include fixture.inc
Xdut vdd 0 vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 gralp_channel
* The supply and the 2 uA reference ramp from 0 in 10 us while the cell starts at its -70 mV
* state (Cm's initial voltage, uic); 10 us edges; code 32. The fit: DC points at +-100 pA and
* +-10 nA from a current source at Vclamp 0, swept down from 100 nA, before the transient.
* Samples at 1, 2 and 4 tau after each step and at the end of each hold, tau = (5 MOhm ||
* 120 MOhm) x 228 pF = 1.094 ms; gralp.protocol reads protocol.txt: the worst reading error, the
* hold-1 current (a miss of -0.56 nA by more than 5% fails) and the current just after the
* first step (it must have reversed).
.param vdd=3.3 isg=0
* the fit's source: |I| = 1 pA x 10^v(swc) of sign isg, swept from 100 nA down (each point
* starts from the last: an operating point from rest at 100 pA did not converge at ss)
Vsw swc 0 0
Bsrc pcell vcmd I=isg*1e-12*pow(10,v(swc))
.control
set numdgt=10
save v(outp) v(outn) i(vipip)
echo "kind t target i_true reading" > protocol.txt
alterparam cell=0
alterparam code=32
alterparam cpip=5p
alterparam vclamp=0
alterparam iin=0
foreach sg 1 -1
  alterparam isg=$sg
  reset
  dc vsw 5 2 -0.25
  let ip = i(vipip)
  let rp = v(outp) - v(outn)
  let n2 = length(ip) - 1
  let i1 = ip[n2]
  let r1 = rp[n2]
  let i2 = ip[4]
  let r2 = rp[4]
  let t1 = $sg*1e-10
  let t2 = $sg*1e-8
  echo "fit 0 $&t1 $&i1 $&r1" >> protocol.txt
  echo "fit 0 $&t2 $&i2 $&r2" >> protocol.txt
end
alterparam isg=0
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
