logel bench: log law, dead zone, inversion level, well tracking, leakage and capacitance
* Gralp log feedback element `logel` alone, with two copies:
*   Xdut  the log law. pip is held by Vpip alone; xp = pip + v(vlg) from an ideal source, the
*         way the OTA drives it, and the current the element puts into pip (into Vpip) is the
*         cell current I (I > 0 leaves pip into the cell, so xp > pip). A figure "at I" is read
*         where the swept curve passes I (log interpolation over 1 mV steps), which holds the
*         current crossing into pip exactly. A current forced into xp instead would also feed
*         the xp-side junctions, which at 70 C take as much as 15 pA (MP's source in its
*         n-well), and would set xp only to the solver's current tolerance at 10 pA.
*   Xlk   leakage and capacitance: pip2 = xp2 = v(pip) (I = 0, xp = pip), each through its
*         own 0 V source, which also carries the AC drive of the .ac runs.
* The corner sets temperature, models and vdd; vdd here is a default only.
* Figures (name = value):
*   leak_fa             current from the element into pip at I = 0, xp = pip, vp = 1.5 V, fA
*   vb_v, vw_v          pip - bodyn and wellp - pip at vp = 1.5 V
*   cpip_pf_10k, _1m    capacitance seen at pip with xp held (Cf, the pair, the followers)
*   cxp_pf_10k, _1m     capacitance seen at xp with pip held
*   cf_pf               capacitance from xp to pip (charge into pip per volt on xp), 10 kHz
*   track_n_pct         d(bodyn - pip)/dpip, least-squares slope over vp = 1.4 .. 1.6 V, %
*   track_p_pct         d(wellp - pip)/dpip, the same
*   bodyn_min_v         bodyn at vp = 1.4 V; wellp_max_v: wellp at vp = 1.6 V (headroom)
*   vlog_p10p_v ...     xp - pip at I = +-10 pA and +-100 nA; dz_v: the width at +-10 pA
*   nvt_p10p_mv ...     local slope dVlog/dln|Ich| of the channel current Ich at 10 pA, 100 nA
*   r_p, r_n            (dln|Ich|/dVlog at 100 nA)/(the same at 10 pA)
*   r10u_p, r10u_n      (dln|Ich|/dVlog at 10 uA)/(the same at 1 nA)
*   ic_p, ic_n          inversion coefficient at 100 nA of MP (p) and MN (n): (1 - r)/r^2 (EKV)
*                       taken at 10 uA and scaled by 100 nA/10 uA. At 100 nA itself 1 - r is
*                       ~1e-3, less than the slope changes between 10 pA and 100 nA that the
*                       short channel and the reverse current make (r_p, r_n show them); at
*                       10 uA (IC ~ 0.1) it is more than ten times larger than they are.
*   mi_p_pct, lo_p_pct  residual at 100 nA (mi) and 10 pA (lo) of the two-point fit of n and Is
*                       at 100 pA and 10 nA, on the channel current: the element's own share
*   cell_lo_p_pct       the same at 10 pA on the cell current, leakage included
*   shift_pct_p10p ...  decoded-current shift over vp = 1.4 .. 1.6 V at a fixed cell current,
*                       100*(exp(dV/(n VT)) - 1), dV the change of xp - pip, n VT the local
*                       slope dVlog/dln|I| at vp = 1.5 V
* Ich = I less the leakage into pip measured on Xlk at the same vp: the drain junctions on pip
* sit at the fixed well offsets, so their leakage does not depend on I. Every figure comes from
* the analysis just run (destroy all before each), so a failed analysis leaves no number.

.param vdd=3.3
.param vp=1.5
Vdd vdd 0 {vdd}
Vss vss 0 0

* --- the log law: pip held by Vpip, xp = pip + v(vlg)
Vpip pip 0 {vp}
Vlg vlg 0 0
Exp xp 0 vol = 'v(pip) + v(vlg)'
Xdut pip xp bodyn wellp vdd vss logel

* Bench-only stand-in for the bias block, which is not yet built: 0.5 uA pulled out of bodyn
* and 0.5 uA pushed into wellp, each with the cascoded sources' 1 GOhm output resistance.
Ibn bodyn 0 0.5u
Rbn bodyn 0 1G
Iwp vdd wellp 0.5u
Rwp vdd wellp 1G

* --- leakage and capacitance copy: pip2 = xp2 = v(pip), currents through Vpip2 and Vxp2
Epip2 pip2s 0 pip 0 1
Vpip2 pip2s pip2 dc 0 ac 1
Exp2 xp2s 0 pip 0 1
Vxp2 xp2s xp2 dc 0 ac 0
Xlk pip2 xp2 bodyn2 wellp2 vdd vss logel
Ibn2 bodyn2 0 0.5u
Rbn2 bodyn2 0 1G
Iwp2 vdd wellp2 0.5u
Rwp2 vdd wellp2 1G

.control
save v(pip) v(xp) v(bodyn) v(wellp) v(pip2) v(bodyn2) v(wellp2) i(Vpip) i(Vpip2) i(Vxp2)
let pi2 = 2*3.14159265358979

* 1. leakage into pip at I = 0, xp = pip, vp = 1.5 V, and the follower offsets
destroy all
op
let leak_fa = -1e15*i(Vpip2)
let vb_v = v(pip2) - v(bodyn2)
let vw_v = v(wellp2) - v(pip2)
print leak_fa
print vb_v
print vw_v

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
let yc = i(Vpip)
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

* 5. shift over the clamp range at a fixed cell current: vlg swept as in 4 (1701 points) at
*    vp = 1.4, 1.5, 1.6 V (segments a, b, c from 0, 1701, 3402); n VT from segment b.
set tsh = ( p10p n10p p10n n10n )
set vsh = ( 1e-11 -1e-11 1e-8 -1e-8 )
destroy all
dc Vlg -0.85 0.85 0.001 Vpip 1.4 1.6 0.1
let vla = v(xp)[0,1700] - v(pip)[0,1700]
let vlb = v(xp)[1701,3401] - v(pip)[1701,3401]
let vlc = v(xp)[3402,5102] - v(pip)[3402,5102]
let ya = i(Vpip)[0,1700]
let yb = i(Vpip)[1701,3401]
let yc = i(Vpip)[3402,5102]
foreach j 1 2 3 4
  let tt = $vsh[$j]
  let ka = floor(mean(ya lt tt)*length(ya) + 0.5) - 1
  let kb = floor(mean(yb lt tt)*length(yb) + 0.5) - 1
  let kc = floor(mean(yc lt tt)*length(yc) + 0.5) - 1
  if (ka ge 0) & (ka le 1699) & (kb ge 9) & (kb le 1690) & (kc ge 0) & (kc le 1699)
    let va_$tsh[$j] = vla[ka] + (vla[ka+1] - vla[ka])*ln(tt/ya[ka])/ln(ya[ka+1]/ya[ka])
    let vc_$tsh[$j] = vlc[kc] + (vlc[kc+1] - vlc[kc])*ln(tt/yc[kc])/ln(yc[kc+1]/yc[kc])
    let nvt_$tsh[$j] = (vlb[kb+10] - vlb[kb-9])/ln(yb[kb+10]/yb[kb-9])
  end
  let shift_pct_$tsh[$j] = 100*(exp((vc_$tsh[$j] - va_$tsh[$j])/nvt_$tsh[$j]) - 1)
  print shift_pct_$tsh[$j]
end
.endc
.end
