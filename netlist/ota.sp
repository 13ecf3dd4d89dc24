* ota: fully differential folded-cascode OTA around ota_pair.
*   inp, inn  inputs (inp = vcmd, inn = pip in the clamp)   xp, xn  outputs (xp rises with inp - inn)
.include wires.sp
.subckt ota inp inn xp xn fp fn vcmfb vbp vbpc vbnc vdd vss
*   fp, fn    folding nodes, brought out for the trim DAC (fp feeds xp, fn feeds xn)
*   vcmfb     gate of the NMOS sinks, driven by the common-mode feedback
*   vbp, vbpc PMOS source and cascode bias    vbnc  NMOS cascode bias
* tail: 80 uA, 40x the 2 uA PMOS reference (4u/4u) of bias; L = 4u for output resistance
* (common-mode and supply rejection) and matching; Vsd ~ 0.35-0.7 V left at ss 0 C 3.0 V.
XMT tail vbp vdd vdd sg13_hv_pmos w=160u l=4u ng=8
* input pair: inn's drain feeds fp (so xp falls when pip rises), inp's drain feeds fn
Xpair fn fp inp inn tail ota_pair
* NMOS sinks: 46 uA each (40 uA of the pair + 8 uA of the output branch - ~2 uA that the trim
* DAC sinks from each folding node), gate from the CMFB diode (2u/2u at 4 uA), hence 11.5x:
* 23u/2u. L = 2u keeps their gates' load on vcmfb small (the common-mode loop's second pole);
* their current mismatch, ~0.5%, refers to ~0.3 mV at the input, inside the trim range.
* 12 fingers of 1.92u, within 4 % of the CMFB diode's one 2u finger: a finger's Vt moves with its
* width, and that shift with temperature, so only like fingers hold the ratio over 0-70 C. Two
* 11.5u fingers: 11.37 / 11.49 / 11.64 x the diode at 0 / 27 / 70 C at equal Vds (11.04 / 11.18 /
* 11.36 in the circuit), the outputs' common mode 3.1 / 2.3 / 0.8 mV above pip (tt, 10 nA) and,
* after the 27 C trim, +-4.7 % of the referenced reading at 70 C. 12 fingers: 11.52 / 11.52 /
* 11.51 at equal Vds, 2.0 mV at each temperature (doc/notes/reading-over-temperature.md).
* Price: gds +19 %, Adm -0.4 dB.
XMSP fp vcmfb vss vss sg13_hv_nmos w=23u l=2u ng=12
XMSN fn vcmfb vss vss sg13_hv_nmos w=23u l=2u ng=12
* NMOS cascodes: 8 uA, 10u/1u: Vgs ~ 0.73 V at tt, so vbnc ~ 1.2 V holds the folding nodes
* near 0.45-0.5 V (room for the trim DAC's sinks below them, and for xn down to 0.65 V).
XMCP xp vbnc fp vss sg13_hv_nmos w=10u l=1u ng=2
XMCN xn vbnc fn vss sg13_hv_nmos w=10u l=1u ng=2
* PMOS cascodes: 8 uA, 20u/1u, moderate inversion; with the sources keep xp up to vdd - 0.5 V
XMQP xp vbpc qp vdd sg13_hv_pmos w=20u l=1u ng=2
XMQN xn vbpc qn vdd sg13_hv_pmos w=20u l=1u ng=2
* PMOS top sources: 8 uA, 4x the reference (16u/4u), same density as the reference
XMPP qp vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMPN qn vbp vdd vdd sg13_hv_pmos w=16u l=4u ng=2
* estimated wire loads of this block's nets (netlist/wires.sp)
Xw tail fp fn qp qn xp xn vss wires_ota
.ends ota
