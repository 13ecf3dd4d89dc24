* cmfb: continuous-time common-mode feedback of the OTA.
* rppd sense bridged by cap_cmim; a PMOS pair compares the sense node with vcmd and sets vcmfb.
.include wires.sp
.subckt cmfb xp xn vcmd vcmfb vbp vdd vss
*   xp, xn  OTA outputs    vcmd  common-mode reference    vcmfb  to the OTA's sinks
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
* Bypass caps, 0.7 pF across each side (21.55u square; bottom plate on the output). A side's
* rppd has 2.2 pF to the substrate spread along it, and a cap that bridges such a line gives
* the xn -> sense transfer a pair of complex zeros: with 0.1 pF they sat at 75 kHz with Q ~ 19,
* and the common-mode loop, which holds the sense node, put xn's own poles on them (design review
* R8: xn rang for hundreds of us after power-up, doc/notes/xn-ring.md). At 0.7 pF, about a third
* of the line's capacitance, the pair has Q ~ 0.75 (~0.9 at 0.5 pF, real above ~2 pF); a line cut
* into finer pieces gives the same, so it is not an artefact of the four pieces.
XCP sense xp cap_cmim w=21.55u l=21.55u
XCN sense xn cap_cmim w=21.55u l=21.55u
* Cs, 21 pF from the sense node to vcmd (four 59.2u squares, bottom plate on vcmd; they can sit
* over the resistor arrays): above the network's corner the sense node follows the outputs'
* common mode by 2 Cc / (2 Cc + Cs) ~ 1/16, which keeps the common-mode loop's crossover well
* below the poles of vcmfb and of the folding nodes. Returned to vcmd, not to vss, it
* moves the sense node with the command itself, so that a Vclamp step does not have to be
* pushed through the outputs (to vss they would have to charge 23 pF through 6 MOhm, ~140 us,
* and would rail on every 10 us edge); the loop holds sense at vcmd, so Cs carries next to no
* current and vcmd still sees, in effect, a gate.
XCS1 sense vcmd cap_cmim w=59.2u l=59.2u
XCS2 sense vcmd cap_cmim w=59.2u l=59.2u
XCS3 sense vcmd cap_cmim w=59.2u l=59.2u
XCS4 sense vcmd cap_cmim w=59.2u l=59.2u
* tail: 8 uA, 4x the 2 uA PMOS reference
XMT ct vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
* pair: 100u/1u each, weak inversion at 4 uA (gm/Id ~ 22/V), gm ~ 0.09 mS; the common-mode
* transconductance at each output is then 11.5 x gm/2 ~ 0.45 mS (>= 0.4 mS: dcm = (I/2)/Gcm
* stays small)
XMS ds sense ct ct sg13_hv_pmos w=100u l=1u ng=10
XMR vcmfb vcmd ct ct sg13_hv_pmos w=100u l=1u ng=10
* vcmd-side load: the diode that the OTA's sinks mirror at 11.5x (2u/2u at 4 uA). When the
* outputs rise, the sense side carries less, this side more, vcmfb rises and the sinks pull down.
* L = 2u, not 4u, so that the sinks' gates load vcmfb four times less: its pole moves from
* ~3.5 MHz to ~14 MHz, out of the common-mode loop's way. One 2u finger: the sinks' fingers are
* sized to it (netlist/ota.sp), as the ratio's drift over temperature is the output common mode's.
XMD vcmfb vcmfb vss vss sg13_hv_nmos w=2u l=2u
* sense-side load: the same diode, so that both halves of the pair see the same drain voltage
XMDS ds ds vss vss sg13_hv_nmos w=2u l=2u
Xw sense ct vcmfb ds vss wires_cmfb
.ends cmfb
