Gralp log conformity: residual of the two-point fit per polarity, +-10 pA .. +-100 nA
* DC sweeps of a tester's current source from 100 nA down, both signs, Vclamp -100, 0, +100 mV.
.include ../netlist/gralp.sp
.include fixture.inc
Xdut vdd 0 vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 gralp_channel
* The source sets the target less what its 1 GOhm (returned to vcmd) takes; the true current is the
* 0 V source in the pip wire. One sweep a group, 4 points a decade, each point from the last, on
* to 1 pA (the stretch row's point); gralp.conformity fits and judges points.txt.
.param vdd=3.3 isg=1
* the tester's source: |I| = 1 pA x 10^v(swc), sign isg, less what Rc0 takes at e = v(ecp); Vecp
* is altered, not a parameter, so that the second sweep needs no reset and starts from the first
Vsw swc 0 0
Vecp ecp 0 0
Bsrc pcell vcmd I=isg*1e-12*pow(10,v(swc)) - v(ecp)/1e9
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
    alter Vecp dc = 0
    reset
    dc vsw 5 1 -0.25
    let e0 = v(pip) - v(vcmd)
    let e1 = e0[length(e0) - 1]
    alter Vecp dc = e1
    dc vsw 5 0 -0.25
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
  end
end
.endc
.end
