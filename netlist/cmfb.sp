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
* bypass caps 0.1 pF each (8.1u x 8.1u) and 3 pF (44.7u x 44.7u) from the sense node to vss:
* above ~130 kHz the sense node follows the outputs' common mode through the bypass caps, not
* through the resistors' RC line, but only by 2 Cc / (2 Cc + Cs) ~ 1/17, which puts the common-
* mode loop's crossover near 5 MHz, below the poles of vcmfb and of the folding nodes (PM 54-56
* deg; with 0.5 pF and no Cs it crossed at 12 MHz with -6 deg, doc/notes). The lag between
* ~8 kHz and ~130 kHz falls where the loop gain is still large.
XCP xp sense cap_cmim w=8.1u l=8.1u
XCN xn sense cap_cmim w=8.1u l=8.1u
XCS sense vss cap_cmim w=44.7u l=44.7u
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
* ~3.5 MHz to ~14 MHz, out of the common-mode loop's way.
XMD vcmfb vcmfb vss vss sg13_hv_nmos w=2u l=2u
* sense-side load: the same diode, so that both halves of the pair see the same drain voltage
XMDS ds ds vss vss sg13_hv_nmos w=2u l=2u
Xw sense ct vcmfb ds vss wires_cmfb
.ends cmfb
