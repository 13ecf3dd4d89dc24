Gralp loop probe, known answer: the clamp-loop bench's method on a two-pole loop of known margin
* A loop of ideal elements whose margin is a closed form, below; the probe must read it within 2 deg.
.param gm1=1m r1=1k c1=100p gm2=0.6m ro=5Meg co=2p rf=10Meg cf=1p cin=10p
* The loop benches read phase margins with Tian's double injection (loop_probe.inc). This deck
* runs the same included text on a loop of ideal elements whose return ratio is known in closed
* form, with the probe between a driver and a load of comparable impedance, so that neither
* injection alone would read it (design review DR4: a known-answer run).
*
* The loop, laid out as the clamp's: an input node n with Cin to ground (the pipette side), an
* inverting transconductor gm1 into R1 || C1 (node a: the second pole), a transconductor gm2
* into Ro || Co (node o: the output stage), and the feedback element Rf || Cf from o back to n
* (logel's place). The probe breaks the wire between o (driver) and the feedback element (load).
*   gm1 = 1 mS, R1 = 1 kOhm, C1 = 100 pF      gm2 = 0.6 mS, Ro = 5 MOhm, Co = 2 pF
*   Rf = 10 MOhm, Cf = 1 pF, Cin = 10 pF
*
* The closed form. With Z1 = R1/(1 + s R1 C1), Zo = Ro/(1 + s tau), Zf = Rf/(1 + s tau) and
* Zi = 1/(s Cin), where tau = Ro Co = Rf Cf = 10 us (chosen equal), the return ratio is
*   T = gm1 Z1 gm2 (Zo || (Zf + Zi)) Zi/(Zf + Zi) = gm1 Z1 gm2 Zo Zi/(Zo + Zf + Zi)
*     = gm1 R1 gm2 Ro / ((1 + s/p2)(1 + s/p1))
* since Zo Zi/(Zo + Zf + Zi) = Ro/(1 + s tau + s Cin (Ro + Rf)) when both taus are equal:
*   A0 = gm1 R1 gm2 Ro = 1 x 0.6m x 5M = 3000
*   p1 = 1/(tau + Cin (Ro + Rf)) = 1/(10 us + 150 us) = 6250 rad/s (994.7 Hz)
*   p2 = 1/(R1 C1) = 1e7 rad/s (1.5915 MHz)
* |T| = 1: A0^2 = (1 + w^2/p1^2)(1 + w^2/p2^2), a quadratic in u = w^2:
*   u^2/(p1 p2)^2 + u (1/p1^2 + 1/p2^2) + 1 - A0^2 = 0
*   2.56e-22 u^2 + 2.560001e-8 u - 8999999 = 0   ->   u = 1.440522e14, w = 1.200217e7 rad/s
*   (the same as w >> p1: x = w/p2 solves x^4 + x^2 - (A0 p1/p2)^2 = 0 with A0 p1/p2 = 1.875,
*   x^2 = (sqrt(1 + 4 x 3.515625) - 1)/2 = 1.440522)
*   fc = w/(2 pi) = 1.910205 MHz
*   PM = 180 - atan(w/p1) - atan(w/p2) = 180 - atan(1920.35) - atan(1.200217)
*      = 180 - 89.9702 - 50.1995 = 39.830 deg
* At fc the driver's impedance |Zo| = 41.7 kOhm and the load's |Zf + Zi| = 91.6 kOhm: the
* voltage injection alone would read Tv = T + (Zo/(Zf + Zi))(1 + T), far from T.
*
* A second probe breaks the same loop at n, between the feedback element (driver) and Cin with
* gm1's input (load); a single loop has one return ratio, so it must read the same.
* Printed: pm_known_deg, pm_expected_deg, pm_known_err_deg (measured - expected), and
* fc_known_hz, fc_expected_hz, fc_known_err_hz (and _pct); pm_known_in_deg and fc_known_in_hz
* for the second placement.

* input node: Cin, and gm1's input (no current)
Cin n 0 {cin}
* first stage, inverting: v(a) = -gm1 Z1 v(n)
G1 a 0 n 0 {gm1}
R1 a 0 {r1}
C1 a 0 {c1}
* output stage: v(o) = gm2 v(a) Zo, loaded by the feedback element through the probe
G2 0 o a 0 {gm2}
Ro o 0 {ro}
Co o 0 {co}
* probe at the output: + on the feedback element's side
Vpo fo o dc 0 ac 0
Ipo 0 fo dc 0 ac 0
* feedback element Rf || Cf from the output to the input side of the second probe
Rf fo fi {rf}
Cf fo fi {cf}
* probe at the input: + on the side of Cin and gm1
Vpi n fi dc 0 ac 0
Ipi 0 n dc 0 ac 0

.control
* the expected figures, worked above
set pm_exp = 39.830
set fc_exp = 1.910205e6
set lp_ac = "dec 40 0.01 1g"

* probe at the output
set lp_v = vpo
set lp_i = ipo
set lp_drv = o
set lp_ld = fo
.include loop_probe.inc
set pm_o = $&lp_pm
set fc_o = $&lp_fc

* probe at the input
set lp_v = vpi
set lp_i = ipi
set lp_drv = fi
set lp_ld = n
.include loop_probe.inc
set pm_i = $&lp_pm
set fc_i = $&lp_fc

let pm_err = $pm_o - $pm_exp
let fc_errhz = $fc_o - $fc_exp
let fc_err = 100*fc_errhz/$fc_exp
echo "pm_known_deg = $pm_o"
echo "pm_expected_deg = $pm_exp"
echo "pm_known_err_deg = $&pm_err"
echo "fc_known_hz = $fc_o"
echo "fc_expected_hz = $fc_exp"
echo "fc_known_err_hz = $&fc_errhz"
echo "fc_known_err_pct = $&fc_err"
echo "pm_known_in_deg = $pm_i"
echo "fc_known_in_hz = $fc_i"
.endc
.end
