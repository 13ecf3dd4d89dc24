Gralp supply current at 3.3 V, typical corner
* Mean vdd current plus ibias over the last 100 us of 500 us from rest, at 0 and +-100 nA; worst.
.include ../netlist/gralp.sp
.include fixture.inc
Xdut vdd 0 vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5
+ refp refpk refn refnk refc gralp
Xrl refp refpk refn refnk refc refs_load
* Vclamp 0, code 32. Each transient starts from rest (uic) with the supply ramped in 10 us, so
* the figure also shows that the macro starts up; no operating point is solved (at I = 0 the
* element sits in its dead zone, where ngspice falls back to a slow transient of its own). The
* fixture's 2 uA reference source Iib is fed from the same Vdd, so i(vdd) holds vdd plus ibias
* (and the 24 nA of its 100 MOhm shunt). The macro settles within 100 us of power-up at every
* corner (row startup_settle); at -100 nA ngspice takes ~0.1 us steps once settled (sub-uV
* numerical ripple on xn), so the run ends at 500 us rather than 1 ms.
.param vdd=3.3
.control
set numdgt=10
save i(vdd)
alterparam cell=0
alterparam code=32
set worst = 0
foreach ii 0 100n -100n
  alterparam iin=$ii
  reset
  let vsup = @vdd[dc]
  alter @vdd[pwl] = [ 0 0 10u $&vsup ]
  alter @iib[pwl] = [ 0 0 10u 2u ]
  tran 10u 500u uic
  meas tran iavg avg i(vdd) from=400u to=500u
  let idd = -iavg*1e6
  echo "idd_ua at $ii A: $&idd"
  if idd > $worst
    set worst = "$&idd"
  end
end
let idd_ua = $worst
print idd_ua
.endc
.end
