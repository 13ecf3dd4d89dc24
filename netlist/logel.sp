* logel: Gralp log feedback element, IHP SG13G2, 3.3 V devices.
* The OTA drives xp; the pair carries the whole-cell current I between xp and pip, so
* Vlog = xp - pip is a signed logarithm of I. I > 0 leaves pip into the cell: MP conducts
* (xp > pip). I < 0: MN conducts (xp < pip). Each element has its gate and drain on pip and
* its source on xp, and its body sits at a fixed offset from pip (bodyn = pip - Vb,
* wellp = pip + Vw) held by a source follower in the same well. With the gate-body voltage
* fixed, the element is driven from the source alone, and in weak inversion
* I = I0 (exp(|Vlog|/(n UT)) - 1) with n close to 1 (n UT = 25.8 mV for MP, 26.7 mV for MN
* at 27 C, about 60 mV a decade), and the law depends on xp - pip alone. Vb and Vw (0.72 .. 0.89 V over the corners)
* stay above the largest |Vlog| (0.59 V at 100 nA, ss), so every junction of MN and MP stays
* reverse biased.
*
* Ports:
*   pip    pipette node, vcmd +-1 mV, vcmd = 1.4 .. 1.6 V
*   xp     OTA positive output, xp = pip + Vlog
*   bodyn  MN's isolated p-well (on nBuLay), also FN's body and source; the bias block's
*          cascoded NMOS sink pulls 0.5 uA out of it
*   wellp  MP's n-well, also FP's body and source; the bias block's cascoded PMOS source
*          pushes 0.5 uA into it
*   vdd    3.3 V supply (FN's drain)
*   vss    ground (FP's drain)
*
* Figures of benches/logel.sp at tt (3.3 V 27 C), ss (3.0 V 0 C), ff (3.6 V 70 C):
*   IC at 100 nA            MN 0.77e-3 0.89e-3 0.68e-3    MP 0.76e-3 0.92e-3 0.63e-3
*   two-point fit residual at 100 nA, channel current: 0.18 .. 0.53 %
*   follower tracking       bodyn -0.17 -0.13 -0.24 %     wellp -0.03 -0.03 -0.03 %
*   Vb / Vw                 0.81/0.81  0.88/0.89  0.73/0.72 V
*   headroom at ss          bodyn >= 0.52 V (pip 1.4 V), wellp <= 2.49 V (pip 1.6 V)
*   leakage into pip at I = 0: 80 fA, -23 fA, 14.9 pA. MP's drain (pip) in its n-well
*   leaks into pip, MN's drain out of it. The kit's HV PMOS junction leaks about 22 fA per
*   um of width at 70 C, 110 times its 27 C value, so the 70 C figure scales with MP's
*   width, which the IC bound sets.
*   capacitance xp to pip   1.18 pF (Cf 1 pF + 0.18 pF of the pair's gate overlap)
*   capacitance at pip, xp held: 1.18 pF at 10 kHz (pip to the wells is bootstrapped by the
*   followers), 1.25 pF at 1 MHz. At xp, pip held: 1.32 pF. The wells' capacitance to the
*   substrate is not in the device models; it loads bodyn and wellp, not pip.
.subckt logel pip xp bodyn wellp vdd vss

* MN: 100 nA at IC = 0.89e-3 at ss (the worst corner; IC measured at 10 uA and scaled to
* 100 nA), 11 % under the 1e-3 bound: W/L = 420. L = 0.5 um: at L = 0.45 um the 10 pA end
* bends more at 70 C (fit residual 2.7 %, under 1 % at 0.5 um). 22 fingers of 9.5 um: an
* even count gives pip the inner, smaller diffusions.
XMN pip pip xp bodyn sg13_hv_nmos w=210u l=0.5u ng=22

* MP: 100 nA at IC = 0.92e-3 at ss, 8 % under the bound: W/L = 1400. L = 0.5 um: at the
* same W/L, L = 0.4 um gives IC 0.99e-3 at ss and a 10 pA fit residual of -2.9 % at 70 C
* (under 1 % at 0.5 um). Its width sets the 70 C leakage into pip (see above). 72 fingers of
* 9.7 um, even, for the same reason as MN.
XMP pip pip xp wellp sg13_hv_pmos w=700u l=0.5u ng=72

* Cf: 1 pF fixed by the specification (1.5 fF/um^2 area + 0.04 fF/um edge: 25.77 um
* square). Top plate (PLUS) on pip. The MINUS bottom plate's capacitance to substrate then
* loads the OTA output, not pip.
XCF pip xp cap_cmim w=25.77u l=25.77u

* FN: bodyn = pip - Vb. Own p-well with MN, body = source, so no body effect: the
* follower's gain is set only by its DIBL and the sink's 1 GOhm. L = 10 um (longest in the
* model's range) against DIBL. W = 2 um sets Vb = 0.81 V at 0.5 uA (0.88 V at ss keeps
* bodyn >= 0.52 V at pip = 1.4 V). Drain on vdd: a drain on wellp would take FN's 0.5 uA
* out of FP's, and with FP's drain on bodyn as well the two would sit in parallel between
* the wells, their split of the one 0.5 uA set by nothing but the sources' output
* resistances. With L = 10 um the rail costs only -0.17 % of tracking (-0.24 % at ff).
XFN vdd pip bodyn bodyn sg13_hv_nmos w=2u l=10u ng=1

* FP: wellp = pip + Vw. Own n-well with MP, body = source. L = 10 um against DIBL.
* W = 12 um sets Vw = 0.81 V at 0.5 uA, 0.89 V at ss, so wellp <= 2.49 V at
* pip = 1.6 V. Drain on vss (the same reason as FN's on vdd); tracking is -0.03 %.
XFP vss pip wellp wellp sg13_hv_pmos w=12u l=10u ng=1

.ends logel
