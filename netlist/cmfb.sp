* cmfb: continuous-time common-mode feedback of the OTA.
* rppd sense resistors from each output to the sense node, a cap_cmim across each (it carries
* the loop above the sense network's RC corner), a PMOS pair comparing the sense node with vcmd,
* and an NMOS diode whose gate (vcmfb) sets the OTA's NMOS sinks.
*   xp, xn  OTA outputs    vcmd  common-mode reference    vcmfb  to the OTA's sinks
.include wires.sp
.subckt cmfb xp xn vcmd vcmfb vbp vdd vss
* sense resistors: 12 MOhm a side at tt (46k squares of rppd at w = 0.5u; 10.8 MOhm at bcs),
* so that they load each output far less than the cascodes do: Adm = gm (Rs || Rcasc) >= 74 dB.
* Each side is four series pieces (5838u each), so that the simulation sees the resistor's
* distributed capacitance to the substrate as the drawn serpentine has it.
XRP1 xp sp1 vss rppd w=0.5u l=5838u
XRP2 sp1 sp2 vss rppd w=0.5u l=5838u
XRP3 sp2 sp3 vss rppd w=0.5u l=5838u
XRP4 sp3 sense vss rppd w=0.5u l=5838u
XRN1 xn sn1 vss rppd w=0.5u l=5838u
XRN2 sn1 sn2 vss rppd w=0.5u l=5838u
XRN3 sn2 sn3 vss rppd w=0.5u l=5838u
XRN4 sn3 sense vss rppd w=0.5u l=5838u
* bypass caps: 0.5 pF each (18u x 18u): above ~30 kHz the sense node follows the outputs'
* common mode through them, not through the resistors' RC line
XCP xp sense cap_cmim w=18u l=18u
XCN xn sense cap_cmim w=18u l=18u
* tail: 8 uA, 4x the 2 uA PMOS reference
XMT ct vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
* pair: 40u/1u each, weak inversion at 4 uA for gm ~ 0.09 mS; the common-mode transconductance
* at each output is then 12 x gm/2 ~ 0.5 mS (>= 0.4 mS: dcm = (I/2)/Gcm stays small)
XMS ds sense ct ct sg13_hv_pmos w=100u l=1u ng=10
XMR vcmfb vcmd ct ct sg13_hv_pmos w=100u l=1u ng=10
* vcmd-side load: the diode that the OTA's sinks mirror at 12x (4u/4u at 4 uA). When the
* outputs rise, the sense side carries less, this side more, vcmfb rises and the sinks pull down.
XMD vcmfb vcmfb vss vss sg13_hv_nmos w=4u l=4u
* sense-side load: the same diode, so that both halves of the pair see the same drain voltage
XMDS ds ds vss vss sg13_hv_nmos w=4u l=4u
Xw sense ct vcmfb ds vss wires_cmfb
.ends cmfb
