Gralp loop stability: clamp-loop and common-mode-loop phase margins by Tian's double injection
* Clamp probe between xp and logel's xp pin at +-10 pA, +-100 nA (10 pF); CMFB probe in its wire.
.include ../netlist/gralp.sp
* The method and its crossing search are loop_probe.inc (checked by loop_known.sp). Each margin is
* the worst over all crossings of |T| = 1; the worse sign is the row's. Each operating point is
* searched: xp held through 1e18 H (open at every ac frequency) at the value whose hold carries
* nothing (a DC sweep of the source from +-100 nA landed on false states at ss, and its first
* point fails from rest on the MN side). A point whose hold still carries current, whose pip is
* off vcmd, or whose CMFB sense node breaks KCL reads -180 deg and counts in op_bad. Each clamp
* point's |T| and phase (deg) against frequency go to loop_t_NAME.txt in the run's folder (for the
* datasheet's plot); a point off its clamp writes none.

* The common bench parts of fixture.inc, with gralp_core in place of gralp so that the two
* probes can sit in its brought-out wires; the rest is the fixture's, line for line, but for
* cpip's default (10 pF, the rows' condition), vdd's (the corner sets it), and the holds and
* probes below the macro.
.param vclamp=0 code=32 cell=0 iin=0 cpip=10p vcm0=0
.param vbath=1.5
.param vdd=3.3
.param b0='vdd*(floor(code/1)-2*floor(code/2))'
.param b1='vdd*(floor(code/2)-2*floor(code/4))'
.param b2='vdd*(floor(code/4)-2*floor(code/8))'
.param b3='vdd*(floor(code/8)-2*floor(code/16))'
.param b4='vdd*(floor(code/16)-2*floor(code/32))'
.param b5='vdd*(floor(code/32)-2*floor(code/64))'
.param rc1='cell==1 ? 1e9 : 1e18'
.param rpip2='cell==2 ? 5e6 : 1e18'
.param iin0='cell==0 ? iin : 0'
.param rc0='cell==0 ? 1e9 : 1e18'

* supply and the macro
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Xdut vdd 0 vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 xp xpl vcmfb vcmfbo
+ vbp vbnc gralp_core

* DC holds of xp, outn and pip: sources set by the control block below, through 1 Ohm (1e30,
* open, until the control block closes them) and 1e18 H, which keeps them out of every ac run
Vhp hp 0 1.5
Rhp hp hp1 1e30
Lhp hp1 xp 1e18
Vhn hn 0 1.5
Rhn hn hn1 1e30
Lhn hn1 outn 1e18
Vhi hi 0 1.5
Rhi hi hi1 1e30
Lhi hi1 pip 1e18

* clamp-loop probe: xp (OTA side, the driver) to xpl (logel's pin, the load)
Vpx xpl xp dc 0 ac 0
Ipx 0 xpl dc 0 ac 0
* common-mode probe: vcmfb (CMFB diode, the driver) to vcmfbo (the sinks' gates, the load)
Vpc vcmfbo vcmfb dc 0 ac 0
Ipc 0 vcmfbo dc 0 ac 0

* bath 1.5 V through 100 Ohm; command = bath + Vclamp through 1 kOhm
Vbath bath0 0 {vbath}
Rbath bath0 bath 100
Vcmd vcmd0 0 dc {vbath+vclamp} pwl(0 {vbath+vclamp} 1 {vbath+vclamp})
Rcmd vcmd0 vcmd 1k

* reference current 2 uA into the macro, 100 MOhm across the source
Iib vdd ibias dc 2u pwl(0 2u 1 2u)
Ribp vdd ibias 100Meg

* trim pins through 1 kOhm
Vt0 t0s 0 {b0}
Rt0 t0s trim0 1k
Vt1 t1s 0 {b1}
Rt1 t1s trim1 1k
Vt2 t2s 0 {b2}
Rt2 t2s trim2 1k
Vt3 t3s 0 {b3}
Rt3 t3s trim3 1k
Vt4 t4s 0 {b4}
Rt4 t4s trim4 1k
Vt5 t5s 0 {b5}
Rt5 t5s trim5 1k

* the reading's load, 2 pF across the outputs
Cread outp outn 2p

* the pip wire: a 0 V source that carries everything the bench draws from pip (I > 0 out of pip)
Vipip pip pcell 0
Cpip pcell 0 {cpip}
* cell 0: current source with 1 GOhm, both returned to vcmd
Iin pcell vcmd {iin0}
Rc0 pcell vcmd {rc0}
* cell 1: 1 GOhm to the bath
Rc1 pcell bath {rc1}
* cell 2: 5 MOhm pipette, then Rm || Cm to the bath
Rpip2 pcell cm2 {rpip2}
Rm2 cm2 bath 120Meg
Cm2 cm2 bath 228p ic={vcm0}

.control
* 40 points a decade from 10 mHz (below the feedback pole at 10 pA, a few Hz) to 1 GHz
set lp_ac = "dec 40 0.01 1g"

* the points: name, current, the search's start (xp - vcmd), probes to run
set c_name = ( "100n_pos" "10p_pos" "0" "100n_neg" "10p_neg" )
set c_i = ( 1e-7 1e-11 0 -1e-7 -1e-11 )
set c_x0 = ( 0.49 0.25 -0.15 -0.49 -0.25 )
set c_clamp = ( 1 1 0 1 1 )
set c_cm = ( 1 0 1 1 0 )
* unit suffixes of the printed names
set _deg = "_deg"
set _hz = "_hz"
set _a = "_a"
set _txt = ".txt"
set wr_singlescale
set wr_vecnames
set opbad = 0
setplot new
set wp = $curplot
foreach k 1 2 3 4 5
  set cn = "$c_name[$k]"
  * xp such that its hold carries nothing; the hold's current falls as xp rises. Steps of
  * 0.1 V from the start until the root is bracketed, then regula falsi (Illinois' variant).
  * Each op starts from a reset circuit. An op that ends unsettled (the CMFB sense node off
  * the outputs' mean by more than 0.1 mV: the transient fallback) moves nothing but is
  * retried halfway to the best settled point. The search's vectors live in the plot wp; each
  * op's values are read from its own plot.
  setplot $wp
  let xx = 1.5 + $c_x0[$k]
  let xa = 0
  let xb = 0
  let fa = 0
  let fb = 0
  let hasa = 0
  let hasb = 0
  let side = 0
  let xbest = xx
  let fbest = 1
  let nit = 0
  let done = 0
  while done < 0.5
    reset
    alter iin dc = $c_i[$k]
    alter vhp dc = xx
    alter rhp = 1
    op
    set po = $curplot
    setplot $wp
    let fx = {$po}.vhp#branch
    let cme = {$po}.xdut.xcmfb.sense - ({$po}.xp + {$po}.xdut.xn)/2
    let nit = nit + 1
    if abs(cme) > 1e-4
      let xx = (xx + xbest)/2 + 1e-5
    else
      if abs(fx) < abs(fbest)
        let xbest = xx
        let fbest = fx
      end
      if fx > 0
        if side > 0.5 and hasb > 0.5
          let fb = fb/2
        end
        let xa = xx
        let fa = fx
        let hasa = 1
        let side = 1
      else
        if side < -0.5 and hasa > 0.5
          let fa = fa/2
        end
        let xb = xx
        let fb = fx
        let hasb = 1
        let side = -1
      end
      if abs(fx) < 20e-9
        let done = 1
      else
        if hasa > 0.5 and hasb > 0.5
          let xx = (xa*fb - xb*fa)/(fb - fa)
        else
          let xx = xx + 0.1*side
        end
      end
    end
    if nit > 29 and done < 0.5
      * out of steps: the best settled point
      reset
      alter iin dc = $c_i[$k]
      alter vhp dc = xbest
      alter rhp = 1
      op
      set po = $curplot
      let done = 1
    end
  end

  * the held point against the clamp's
  setplot $po
  let itrue = i(vipip)
  let cmerr = v(xdut.xcmfb.sense) - (v(xp) + v(xdut.xn))/2
  let opok = 1
  if abs(i(vhp)) > 100e-9 or abs(i(vhn)) > 40e-9 or abs(v(pip) - v(vcmd)) > 2e-3 or abs(cmerr) > 1e-4
    let opok = 0
  end
  if abs(i(vhi)) > 0.01*abs($c_i[$k]) + 1e-12
    let opok = 0
  end
  echo "i_$cn$_a = $&itrue"
  let nbad = $opbad + 1 - opok
  set opbad = $&nbad
  set opok = $&opok
  if $c_clamp[$k] > 0.5
    set lp_v = vpx
    set lp_i = ipx
    set lp_drv = xp
    set lp_ld = xpl
    .include loop_probe.inc
    if $opok < 0.5
      let lp_pm = -180
      let lp_fc = 0
      let lp_pm1 = -180
      let lp_fc1 = 0
    else
      wrdata loop_t_$cn$_txt lp_mag lp_ph
    end
    echo "pm_$cn$_deg = $&lp_pm"
    echo "fc_$cn$_hz = $&lp_fc"
    echo "pm_first_$cn$_deg = $&lp_pm1"
    echo "fc_first_$cn$_hz = $&lp_fc1"
    echo "ncross_$cn = $&lp_ncross"
    set pmx_$cn = $&lp_pm
    set fcx_$cn = $&lp_fc
  end
  if $c_cm[$k] > 0.5
    set lp_v = vpc
    set lp_i = ipc
    set lp_drv = vcmfb
    set lp_ld = vcmfbo
    .include loop_probe.inc
    if $opok < 0.5
      let lp_pm = -180
      let lp_fc = 0
    end
    echo "cmfb_pm_$cn$_deg = $&lp_pm"
    echo "cmfb_fc_$cn$_hz = $&lp_fc"
    echo "cmfb_ncross_$cn = $&lp_ncross"
    set pmc_$cn = $&lp_pm
    set fcc_$cn = $&lp_fc
  end
end
echo "op_bad = $opbad"
* each row: the worse sign (the worst point for the common-mode loop) and its crossover
if $pmx_10p_pos <= $pmx_10p_neg
  echo "pm_10p_deg = $pmx_10p_pos"
  echo "fc_10p_hz = $fcx_10p_pos"
else
  echo "pm_10p_deg = $pmx_10p_neg"
  echo "fc_10p_hz = $fcx_10p_neg"
end
if $pmx_100n_pos <= $pmx_100n_neg
  echo "pm_100n_deg = $pmx_100n_pos"
  echo "fc_100n_hz = $fcx_100n_pos"
else
  echo "pm_100n_deg = $pmx_100n_neg"
  echo "fc_100n_hz = $fcx_100n_neg"
end
set pmc = $pmc_0
set fcc = $fcc_0
if $pmc_100n_pos < $pmc
  set pmc = $pmc_100n_pos
  set fcc = $fcc_100n_pos
end
if $pmc_100n_neg < $pmc
  set pmc = $pmc_100n_neg
  set fcc = $fcc_100n_neg
end
echo "cmfb_pm_deg = $pmc"
echo "cmfb_fc_hz = $fcc"
.endc
.end
