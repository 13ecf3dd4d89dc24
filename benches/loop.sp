Gralp loop stability: clamp-loop and common-mode-loop phase margins by Tian's double injection
* Rows pm_10p, pm_100n (architecture, rows and benches): the clamp loop's return ratio with the
* probe in the wire from the OTA's positive output (xp) to logel's xp pin, so that the common-
* mode loop, which senses xp on the OTA's side, stays closed; 10 pF at pip; a current source
* (cell 0) at +10 pA, -10 pA, +100 nA and -100 nA; Vclamp 0; trim code 32. Each row takes the
* worse sign, and its crossover is that sign's.
* Row cmfb_pm: the common-mode loop's return ratio with the probe in the CMFB correction wire,
* from the CMFB diode (vcmfb) to the gates of the OTA's NMOS sinks (vcmfbo), the clamp loop
* closed, at I = 0, +100 nA and -100 nA; worst.
* The method and its crossing search are the included loop_probe.inc, which loop_known.sp
* checks on a loop worked by hand. Each margin is the worst over all crossings of |T| = 1 (a
* resonance that lifts |T| above 1 again counts); the first crossing's margin and the number of
* crossings are printed beside it.
*
* Operating points: from scratch, ngspice's homotopies do not reliably converge at 10 pA or at
* 0 (at tt, -10 pA and 0 ended in the transient fallback, unsettled, pip 0.2 V off vcmd). So,
* as in the conformity bench, a DC sweep of the tester's source steps down from 100 nA, each
* point starting from the last; xp and outn (= xn at DC) of the wanted points are then held
* through 1e18 H while the probe's ac runs solve their own operating point. The inductors are
* open at every frequency of the sweeps (6e16 Ohm at 10 mHz); the held and free operating
* points give the same margin at +100 nA, where both converge. Before the ac runs each point is
* checked: the held wires may carry at most 80 nA (1% of an output branch), the true current in
* the pip wire must be within 2% (+0.1 pA) of the target and pip within 2 mV of vcmd; a point
* that fails gives margins of -180 and counts in op_bad.
* Every figure comes from this run: a loop with no crossing of |T| = 1 reads a margin of
* -180 deg and a crossover of 0 Hz.
.include ../netlist/gralp.sp

* The common bench parts of fixture.inc, with gralp_core in place of gralp so that the two
* probes can sit in its brought-out wires; the rest is the fixture's, line for line.
.param vclamp=0 code=32 cell=0 iin=0 cpip=10p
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
Vdd vdd 0 {vdd}
Xdut vdd 0 vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 xp xpl vcmfb vcmfbo
+ gralp_core

* the tester's source (as in the conformity bench): I = sg x 1 pA x (10^v(swc) - 10^v(zr)),
* swept in v(swc) from 5 (100 nA) down; with zr = -3 it is 10 pA at v(swc) = 1 (less 1 fA) and
* exactly 0 at v(swc) = -3. The fixture's own source iin stays at 0.
Vsw swc 0 5
Vzr zr 0 -3
Vsg sg 0 1
Bsrc pcell vcmd I=v(sg)*1e-12*(pow(10, v(swc)) - pow(10, v(zr)))

* DC holds of the operating point found by the sweep: open (1e30 Ohm) during the sweep, 1 Ohm
* while the probe runs; 1e18 H keeps them out of every ac run
Vhp hp 0 0
Rhp hp hp1 1e30
Lhp hp1 xp 1e18
Vhn hn 0 0
Rhn hn hn1 1e30
Lhn hn1 outn 1e18

* clamp-loop probe: xp (OTA side, the driver) to xpl (logel's pin, the load)
Vpx xpl xp dc 0 ac 0
Ipx 0 xpl dc 0 ac 0
* common-mode probe: vcmfb (CMFB diode, the driver) to vcmfbo (the sinks' gates, the load)
Vpc vcmfbo vcmfb dc 0 ac 0
Ipc 0 vcmfbo dc 0 ac 0

* bath 1.5 V through 100 Ohm; command = bath + Vclamp through 1 kOhm
Vbath bath0 0 {vbath}
Rbath bath0 bath 100
Vcmd vcmd0 0 {vbath+vclamp}
Rcmd vcmd0 vcmd 1k

* reference current 2 uA into the macro, 100 MOhm across the source
Iib vdd ibias 2u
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
Cm2 cm2 bath 228p

.control
* 40 points a decade from 10 mHz (below the feedback pole at 10 pA, a few Hz) to 1 GHz
set lp_ac = "dec 40 0.01 1g"

* continuation with the holds open: + sign from 100 nA through 10 pA to 0, - sign to -10 pA
alter vsg dc = 1
dc vsw 5 -3 -0.25
let hx = v(xp)
let hn = v(outn)
set pla = $curplot
alter vsg dc = -1
dc vsw 5 1 -0.25
let hx = v(xp)
let hn = v(outn)
set plb = $curplot

* the points: name, sign, v(swc), sweep and index in it (0.25 a step from 5), probes to run
set c_name = ( "100n_pos" "10p_pos" "0" "100n_neg" "10p_neg" )
* unit suffixes of the printed names
set _deg = "_deg"
set _hz = "_hz"
set _a = "_a"
set c_sg = ( 1 1 1 -1 -1 )
set c_v = ( 5 1 -3 5 1 )
set c_pl = ( $pla $pla $pla $plb $plb )
set c_ix = ( 0 16 32 0 16 )
set c_clamp = ( 1 1 0 1 1 )
set c_cm = ( 1 0 1 1 0 )
set opbad = 0
alter rhp = 1
alter rhn = 1
foreach k 1 2 3 4 5
  set cn = "$c_name[$k]"
  set pl = $c_pl[$k]
  set ix = $c_ix[$k]
  alter vsg dc = $c_sg[$k]
  alter vsw dc = $c_v[$k]
  alter vhp dc = {$pl}.hx[$ix]
  alter vhn dc = {$pl}.hn[$ix]
  * the held point against the clamp's
  op
  let itgt = $c_sg[$k]*1e-12*(10^($c_v[$k]) - 10^(-3))
  let itrue = i(vipip)
  let opok = 1
  if abs(i(vhp)) > 80e-9 or abs(i(vhn)) > 80e-9
    let opok = 0
  end
  if abs(itrue - itgt) > 0.02*abs(itgt) + 1e-13 or abs(v(pip) - v(vcmd)) > 2e-3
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
