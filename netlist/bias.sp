* bias: cascode bias distribution from the 2 uA reference current.
* No self-biased loop: the reference comes from outside, so no start-up circuit is needed.
.include wires.sp
.subckt bias ibias vbp vbpc vbnc ifp idac idacc vdd vss
*   ibias  2 uA in, sunk by the diode NMOS     vbp, vbpc  PMOS source and cascode gates
*   vbnc   NMOS cascode gate                   ifp  1 uA into logel's wellp (FP and its well stack)
*   idac, idacc  0.5 uA and 0.25 uA into trimdac
* reference diode: 2u/4u at 2 uA, strong inversion for mirror accuracy
XMB0 ibias ibias vss vss sg13_hv_nmos w=2u l=4u
* PMOS reference: 2 uA through 4u/4u; every PMOS source in the macro mirrors this density
XMB1 vbp ibias vss vss sg13_hv_nmos w=2u l=4u
XMP0 vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u
* PMOS cascode gate: 1 uA through a weak 1u/8u diode, so vbpc sits ~1.2 V below vdd and the
* top sources keep ~0.35 V across them
XMB2 vbpc ibias vss vss sg13_hv_nmos w=1u l=4u
XMPC vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u
* NMOS cascode gate: 1 uA from a 2u/4u PMOS into a weak 1u/10u diode, vbnc ~ 1.2 V
XMP2 vbnc vbp vdd vdd sg13_hv_pmos w=2u l=4u
XMNC vbnc vbnc vss vss sg13_hv_nmos w=0.8u l=16u
* wells' source: 1 uA into wellp, 4u/8u, which logel splits 1 : 1 between FP and the well stack
* that sets bodyn (so no sink for bodyn here); L 8u for output resistance; 8u/16u stopped the
* supply bench's power-up at tt (doc/notes/one-offset-wells.md); wellp <= 2.6 V leaves >= 0.4 V
* across it at 3.0 V
XMFP ifp vbp vdd vdd sg13_hv_pmos w=4u l=8u
* trim DAC references: 0.5 uA (1u/4u) for its unit diode, 0.25 uA (1u/8u) for its cascode gate
XMD0 idac vbp vdd vdd sg13_hv_pmos w=1u l=4u
XMD1 idacc vbp vdd vdd sg13_hv_pmos w=1u l=8u
Xw ibias vbp vbpc vbnc vss wires_bias
.ends bias
