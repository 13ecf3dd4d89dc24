* Estimated wire loads, one subcircuit a block, until the block is drawn and extracted.
* Estimates, not extraction: Metal2/Metal3 at ~0.08 fF/um on a ~300 um x 330 um floor plan.

* cparasitic is the kit's wire-load element; it follows the corner's capacitance. The drawn
* cells' own wiring is in their extraction; the nets between blocks stay here.

* ota: nets inside one ~60 x 80 um block, ~60 um each; outputs run to cmfb and logel (~120 um)
.subckt wires_ota tail fp fn qp qn xp xn vss
Xc1 tail vss cparasitic c=5f
Xc2 fp vss cparasitic c=6f
Xc3 fn vss cparasitic c=6f
Xc4 qp vss cparasitic c=3f
Xc5 qn vss cparasitic c=3f
Xc6 xp vss cparasitic c=10f
Xc7 xn vss cparasitic c=10f
.ends wires_ota

* cmfb: the sense node runs between the two resistor arrays (~150 um); the rest is local
.subckt wires_cmfb sense ct vcmfb ds vss
Xc1 sense vss cparasitic c=12f
Xc2 ct vss cparasitic c=3f
Xc3 vcmfb vss cparasitic c=10f
Xc4 ds vss cparasitic c=2f
.ends wires_cmfb

* bias: gate lines run across the macro (~250 um each)
.subckt wires_bias ibias vbp vbpc vbnc vss
Xc1 ibias vss cparasitic c=20f
Xc2 vbp vss cparasitic c=20f
Xc3 vbpc vss cparasitic c=20f
Xc4 vbnc vss cparasitic c=20f
.ends wires_bias

* trimdac: its gate lines along 63 units (~80 um); its outputs to the folding nodes (~80 um)
.subckt wires_trimdac idacc idac fp fn vss
Xc1 idacc vss cparasitic c=6f
Xc2 idac vss cparasitic c=6f
Xc3 fp vss cparasitic c=6f
Xc4 fn vss cparasitic c=6f
.ends wires_trimdac

* top: nets between blocks and to the macro's pins (~100-200 um)
.subckt wires_gralp pip xp xn outp outn vcmd bodyn wellp idac idacc vss
Xc1 pip vss cparasitic c=10f
Xc2 xp vss cparasitic c=8f
Xc3 xn vss cparasitic c=8f
Xc4 outp vss cparasitic c=15f
Xc5 outn vss cparasitic c=15f
Xc6 vcmd vss cparasitic c=15f
Xc7 bodyn vss cparasitic c=5f
Xc8 wellp vss cparasitic c=5f
Xc9 idac vss cparasitic c=10f
Xc10 idacc vss cparasitic c=10f
.ends wires_gralp

* logref: its five buffered outputs run from logref beside the channel to the macro's edge
* (~150 um each)
.subckt wires_logref refp refpk refn refnk refc vss
Xc1 refp vss cparasitic c=12f
Xc2 refpk vss cparasitic c=12f
Xc3 refn vss cparasitic c=12f
Xc4 refnk vss cparasitic c=12f
Xc5 refc vss cparasitic c=12f
.ends wires_logref
