logel bench: log law, dead zone, inversion level, well tracking, leakage and capacitance
* logel alone: Xdut holds the log law (xp = pip + vlg), Xlk the leakage and capacitance (xp = pip).
.include ../netlist/junctions.sp
* Figures and their definitions are in the control block's comments; every figure comes from the
* analysis just run (destroy all before each), so a failed analysis leaves no number.
.param vdd=3.3
.param vp=1.5
Vdd vdd 0 {vdd}
Vss vss 0 0

* --- the log law: pip held by Vpip, xp = pip + v(vlg)
Vpip pip 0 {vp}
Vlg vlg 0 0
Exp xp 0 vol = 'v(pip) + v(vlg)'
Xdut pip xp bodyn wellp vdd vss logel

* stand-in for the bias block's wells' source: 1 uA into wellp (FP and the stack), with a
* cascoded source's 1 GOhm; bodyn takes no current from outside
Iwp vdd wellp 1u
Rwp vdd wellp 1G

* --- leakage and capacitance copy: pip2 = xp2 = v(pip), currents through Vpip2 and Vxp2
Epip2 pip2s 0 pip 0 1
Vpip2 pip2s pip2 dc 0 ac 1
Exp2 xp2s 0 pip 0 1
Vxp2 xp2s xp2 dc 0 ac 0
Xlk pip2 xp2 bodyn2 wellp2 vdd vss logel
Iwp2 vdd wellp2 1u
Rwp2 vdd wellp2 1G

* --- leakage at a cell current: pip3 = xp3 = v(pip), the wells forced to the offsets from pip
*     that Xdut has at that current (every junction on pip sees only pip and the wells)
Epip3 pip3s 0 pip 0 1
Vpip3 pip3s pip3 0
Exp3 xp3 0 pip 0 1
Ebn3 bn3s 0 pip 0 1
Vbn3 bn3s bodyn3 0.8
Ewp3 wp3s 0 pip 0 1
Vwp3 wellp3 wp3s 0.8
Xlk3 pip3 xp3 bodyn3 wellp3 vdd vss logel
Xlk3j pip3 vss junctions_logel

.control
save v(pip) v(xp) v(bodyn) v(wellp) v(pip2) v(bodyn2) v(wellp2) i(Vpip) i(Vpip2) i(Vxp2) i(Vpip3)
let pi2 = 2*3.14159265358979

* 1. net junction current into pip at I = 0 (xp = pip, vp = 1.5 V), fA, on Xlk3 with the wells
*    at Xlk's offsets; Vb = pip - bodyn, Vw = wellp - pip and vbw_mv = Vb - Vw, which sets how
*    well the replica (reversed by Vb) matches MP's drain (reversed by Vw). wj: the replica wells'
*    substrate junction alone, into pip (Xlk3 less Xlk), which the cell current below adds.
destroy all
op
let vb_v = v(pip2) - v(bodyn2)
let vw_v = v(wellp2) - v(pip2)
let vbw_mv = 1000*(vb_v - vw_v)
let lel = -i(Vpip2)
set lel = "$&lel"
print vb_v
print vw_v
print vbw_mv
alter Vbn3 dc = vb_v
alter Vwp3 dc = vw_v
destroy all
op
let leak_fa = -1e15*i(Vpip3)
let wj = -i(Vpip3) - $lel
set wj = "$&wj"
print leak_fa

* 2. capacitance at I = 0: drive pip2 with xp2 AC-grounded, then xp2 with pip2 AC-grounded
*    (the AC source sits between the copy of v(pip) and the node, so the node moves by -1)
destroy all
ac dec 1 10k 1meg
let w = pi2*real(frequency)
let cpp = -imag(i(Vpip2))/w
let cpip_pf_10k = 1e12*cpp[0]
let cpip_pf_1m = 1e12*cpp[2]
print cpip_pf_10k
print cpip_pf_1m
alter @Vpip2[acmag] = 0
alter @Vxp2[acmag] = 1
destroy all
ac dec 1 10k 1meg
let w = pi2*real(frequency)
let cxx = -imag(i(Vxp2))/w
let cfx = imag(i(Vpip2))/w
let cf_pf = 1e12*cfx[0]
let cxp_pf_10k = 1e12*cxx[0]
let cxp_pf_1m = 1e12*cxx[2]
print cf_pf
print cxp_pf_10k
print cxp_pf_1m
alter @Vpip2[acmag] = 1
alter @Vxp2[acmag] = 0

* 3. well tracking and headroom over the clamp range (Xlk, I = 0)
destroy all
dc Vpip 1.4 1.6 0.01
let x = v(pip)
let dx = x - mean(x)
let yn = v(bodyn2) - x
let yp = v(wellp2) - x
let track_n_pct = 100*mean(dx*(yn - mean(yn)))/mean(dx*dx)
let track_p_pct = 100*mean(dx*(yp - mean(yp)))/mean(dx*dx)
let bodyn_min_v = v(bodyn2)[0]
let wellp_max_v = v(wellp2)[20]
print track_n_pct
print track_p_pct
print bodyn_min_v
print wellp_max_v

* 4. log law at vp = 1.5 V: vlg = -0.85 .. 0.85 V in 1 mV steps. At a target current T on a
*    rising current vector y: kk = the last index below T, Vlog by log interpolation, and the
*    local slope dln|y|/dVlog over +-10 mV about it (over one 1 mV step the model's own
*    current resolution, some fA, would show at 10 pA). A target outside the sweep leaves
*    its vectors undefined, so whatever uses them prints no number (ngspice would clamp the
*    index and give one).
set tch = ( p10p p100p p1n p10n p100n p10u n10p n100p n1n n10n n100n n10u )
set vch = ( 1e-11 1e-10 1e-9 1e-8 1e-7 1e-5 -1e-11 -1e-10 -1e-9 -1e-8 -1e-7 -1e-5 )
set tce = ( p10p p100p p10n p100n n10p n100p n10n n100n )
set vce = ( 1e-11 1e-10 1e-8 1e-7 -1e-11 -1e-10 -1e-8 -1e-7 )
destroy all
dc Vlg -0.85 0.85 0.001
let vl = v(xp) - v(pip)
let yc = i(Vpip) + $wj
let ych = i(Vpip) + i(Vpip2)
foreach j 1 2 3 4 5 6 7 8 9 10 11 12
  let tt = $vch[$j]
  let kk = floor(mean(ych lt tt)*length(ych) + 0.5) - 1
  if (kk ge 9) & (kk le length(ych) - 11)
    let vh_$tch[$j] = vl[kk] + (vl[kk+1] - vl[kk])*ln(tt/ych[kk])/ln(ych[kk+1]/ych[kk])
    let sh_$tch[$j] = ln(ych[kk+10]/ych[kk-9])/(vl[kk+10] - vl[kk-9])
  end
end
foreach j 1 2 3 4 5 6 7 8
  let tt = $vce[$j]
  let kk = floor(mean(yc lt tt)*length(yc) + 0.5) - 1
  if (kk ge 0) & (kk le length(yc) - 2)
    let ve_$tce[$j] = vl[kk] + (vl[kk+1] - vl[kk])*ln(tt/yc[kk])/ln(yc[kk+1]/yc[kk])
  end
end
set pols = ( p n )
foreach k 1 2
  let vlog_$pols[$k]10p_v = ve_$pols[$k]10p
  let vlog_$pols[$k]100n_v = ve_$pols[$k]100n
  let nvt_$pols[$k]10p_mv = 1000/sh_$pols[$k]10p
  let nvt_$pols[$k]100n_mv = 1000/sh_$pols[$k]100n
  let r_$pols[$k] = sh_$pols[$k]100n/sh_$pols[$k]10p
  let r10u_$pols[$k] = sh_$pols[$k]10u/sh_$pols[$k]1n
  let ic_$pols[$k] = 0.01*(1 - r10u_$pols[$k])/(r10u_$pols[$k]*r10u_$pols[$k])
  let kf_$pols[$k] = (vh_$pols[$k]10n - vh_$pols[$k]100p)/ln(100)
  let mi_$pols[$k]_pct = 100*(exp((vh_$pols[$k]100n - vh_$pols[$k]100p)/kf_$pols[$k])/1000 - 1)
  let lo_$pols[$k]_pct = 100*(exp((vh_$pols[$k]10p - vh_$pols[$k]100p)/kf_$pols[$k])*10 - 1)
  let ke_$pols[$k] = (ve_$pols[$k]10n - ve_$pols[$k]100p)/ln(100)
  let cell_lo_$pols[$k]_pct = 100*(exp((ve_$pols[$k]10p - ve_$pols[$k]100p)/ke_$pols[$k])*10 - 1)
  print vlog_$pols[$k]10p_v
  print vlog_$pols[$k]100n_v
  print nvt_$pols[$k]10p_mv
  print nvt_$pols[$k]100n_mv
  print r_$pols[$k]
  print r10u_$pols[$k]
  print ic_$pols[$k]
  print mi_$pols[$k]_pct
  print lo_$pols[$k]_pct
  print cell_lo_$pols[$k]_pct
end
let dz_v = ve_p10p - ve_n10p
print dz_v

* 4b. net junction current into pip at I = +10 pA and -10 pA (leak_p10p_fa, leak_n10p_fa): Xdut
*     at that Vlog gives the wells' offsets, Xlk3 the junction current with those offsets
set lks = ( p10p n10p )
set vlk = ( "$&ve_p10p" "$&ve_n10p" )
foreach j 1 2
  alter Vlg dc = $vlk[$j]
  destroy all
  op
  let dbn = v(pip) - v(bodyn)
  let dwp = v(wellp) - v(pip)
  alter Vbn3 dc = dbn
  alter Vwp3 dc = dwp
  destroy all
  op
  let leak_$lks[$j]_fa = -1e15*i(Vpip3)
  print leak_$lks[$j]_fa
end
alter Vlg dc = 0

* 5. shift over the clamp range at a fixed cell current: vlg swept as in 4 at vp = 1.4 (a), 1.5 (b)
*    and 1.6 V (c), one sweep each; n VT from b. A target outside a sweep leaves its list short,
*    and the figure then fails.
set tsh = ( p10p n10p p10n n10n )
set vsh = ( 1e-11 -1e-11 1e-8 -1e-8 )
alter Vpip dc = 1.4
destroy all
dc Vlg -0.85 0.85 0.001
let vl = v(xp) - v(pip)
let yy = i(Vpip)
set la = ( )
set na = ( )
foreach j 1 2 3 4
  let tt = $vsh[$j]
  let kk = floor(mean(yy lt tt)*length(yy) + 0.5) - 1
  if (kk ge 9) & (kk le length(yy) - 11)
    let vv = vl[kk] + (vl[kk+1] - vl[kk])*ln(tt/yy[kk])/ln(yy[kk+1]/yy[kk])
    let nn = (vl[kk+10] - vl[kk-9])/ln(yy[kk+10]/yy[kk-9])
    set la = ( $la "$&vv" )
    set na = ( $na "$&nn" )
  end
end
alter Vpip dc = 1.5
destroy all
dc Vlg -0.85 0.85 0.001
let vl = v(xp) - v(pip)
let yy = i(Vpip)
set lb = ( )
set nb = ( )
foreach j 1 2 3 4
  let tt = $vsh[$j]
  let kk = floor(mean(yy lt tt)*length(yy) + 0.5) - 1
  if (kk ge 9) & (kk le length(yy) - 11)
    let vv = vl[kk] + (vl[kk+1] - vl[kk])*ln(tt/yy[kk])/ln(yy[kk+1]/yy[kk])
    let nn = (vl[kk+10] - vl[kk-9])/ln(yy[kk+10]/yy[kk-9])
    set lb = ( $lb "$&vv" )
    set nb = ( $nb "$&nn" )
  end
end
alter Vpip dc = 1.6
destroy all
dc Vlg -0.85 0.85 0.001
let vl = v(xp) - v(pip)
let yy = i(Vpip)
set lc = ( )
set nc = ( )
foreach j 1 2 3 4
  let tt = $vsh[$j]
  let kk = floor(mean(yy lt tt)*length(yy) + 0.5) - 1
  if (kk ge 9) & (kk le length(yy) - 11)
    let vv = vl[kk] + (vl[kk+1] - vl[kk])*ln(tt/yy[kk])/ln(yy[kk+1]/yy[kk])
    let nn = (vl[kk+10] - vl[kk-9])/ln(yy[kk+10]/yy[kk-9])
    set lc = ( $lc "$&vv" )
    set nc = ( $nc "$&nn" )
  end
end
alter Vpip dc = 1.5
foreach j 1 2 3 4
  let shift_pct_$tsh[$j] = 100*(exp(($lc[$j] - $la[$j])/$nb[$j]) - 1)
  print shift_pct_$tsh[$j]
end
.endc
.end
