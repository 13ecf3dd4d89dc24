Gralp log conformity: residual of the two-point fit per polarity, +-10 pA .. +-100 nA
* Conditions (architecture, rows and benches: conformity): DC; a current source with 1 GOhm,
* both returned to vcmd, and 5 pF at pip; the true current is the 0 V source Vipip in the pip
* wire, which carries everything the bench draws. The source is a tester that sets its
* current to the target less what the 1 GOhm takes at the smallest current (Bsrc, ecomp from
* a first sweep), swept as a DC sweep of Vsw from 100 nA down to 10 pA, four
* points a decade, so that each point starts from the last, then on in finer steps to 1 pA
* for the stretch row's point; a point whose
* true current still misses its target by more than 1% makes the figures fail
* (gralp.conformity). Both signs, at Vclamp -100, 0, +100 mV; +-1 pA is the stretch row's
* point. Trim code 32 (the fit absorbs a constant offset). The fit (100 pA and 10 nA at
* Vclamp 0) and the residuals are computed by gralp.conformity from points.txt.
.include ../netlist/gralp.sp
.include fixture.inc
.param vdd=3.3 isg=1 ecomp=0
* the tester's source: |I| = 1 pA x 10^v(swc), sign isg, less what Rc0 takes at e = ecomp
Vsw swc 0 0
Bsrc pcell vcmd I=isg*1e-12*pow(10,v(swc)) - ecomp/1e9
.control
set numdgt=10
save v(pip) v(vcmd) v(outp) v(outn) i(vipip) v(swc)
echo "vclamp target i_true reading e" > points.txt
foreach vc -0.1 0 0.1
  foreach sg 1 -1
    alterparam vclamp=$vc
    alterparam isg=$sg
    alterparam cell=0
    alterparam iin=0
    alterparam code=32
    alterparam ecomp=0
    reset
    dc vsw 5 1 -0.25
    let e0 = v(pip) - v(vcmd)
    let e1 = e0[length(e0) - 1]
    alterparam ecomp=$&e1
    reset
    dc vsw 5 1 -0.25
    let tgt = $sg*1e-12*10^v(swc)
    let itrue = i(vipip)
    let rd = v(outp) - v(outn)
    let ee = v(pip) - v(vcmd)
    let k = 0
    while k < length(tgt)
      let tk = tgt[k]
      let ik = itrue[k]
      let rk = rd[k]
      let ek = ee[k]
      echo "$vc $&tk $&ik $&rk $&ek" >> points.txt
      let k = k + 1
    end
    dc vsw 1 0 -0.05
    let n1 = length(v(swc)) - 1
    let tk = $sg*1e-12*10^v(swc)[n1]
    let ik = i(vipip)[n1]
    let rk = v(outp)[n1] - v(outn)[n1]
    let ek = v(pip)[n1] - v(vcmd)[n1]
    echo "$vc $&tk $&ik $&rk $&ek" >> points.txt
  end
end
.endc
.end
