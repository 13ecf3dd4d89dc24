Gralp state after power-up at a small current: the macro's own equilibrium at -10 pA and -1 pA
* From rest (supply, reference ramped in 10 us) at a fixed current; the last 10 %'s drift shows it settled.
.include ../netlist/gralp.sp
.include fixture.inc
Xdut vdd 0 vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5
+ refp refpk refn refnk refc gralp
Xrl refp refpk refn refnk refc refs_load
.param vdd=3.3
.control
set numdgt=10
save v(pip) v(vcmd) v(outp) v(outn) i(vipip)
alterparam cell=0
alterparam code=32
alterparam vclamp=0
* each current with its run length: the reading moves through the dead zone at I on Cf
set cur = ( -1e-11 -1e-12 )
set len = ( 0.3 3 )
set nm = ( m10p m1p )
foreach k 1 2
  alterparam iin=$cur[$k]
  reset
  let vsup = @vdd[dc]
  alter @vdd[pwl] = [ 0 0 10u $&vsup ]
  alter @iib[pwl] = [ 0 0 10u 2u ]
  let tend = $len[$k]
  let tmx = tend/2000
  tran $&tmx $&tend 0 $&tmx uic
  let rd = v(outp) - v(outn)
  let ee = v(pip) - v(vcmd)
  let t1 = 0.9*tend
  meas tran i_end find i(vipip) at=$&tend
  meas tran rd_end find rd at=$&tend
  meas tran rd_90 find rd at=$&t1
  meas tran e_end find ee at=$&tend
  let drift_mv = 1000*(rd_end - rd_90)
  let e_mv = 1000*e_end
  echo "i_$nm[$k]_a = $&i_end"
  echo "reading_$nm[$k]_v = $&rd_end"
  echo "e_$nm[$k]_mv = $&e_mv"
  echo "drift_last10pct_$nm[$k]_mv = $&drift_mv"
end
.endc
.end
