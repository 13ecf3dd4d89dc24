* gralp: one channel of the log-feedback voltage clamp (top level of the macro).
* The five blocks and the two output isolation resistors; no ideal element.
.include wires.sp
.include junctions.sp
.include ota.sp
*   vdd, vss   3.0-3.6 V supply            vcmd  command: bath + Vclamp (gates, and the CMFB's
*   pip        pipette node                      sense cap of 21 pF, which carries next to nothing)
*   ibias      2 uA reference in           outp, outn  the reading outp - outn (2 pF outside)
*                                          trim0..trim5  static offset code (0 or vdd)
* junctions.sp holds logel's replica wells' substrate junction, beside logel (not extracted).
* gralp_core is the same circuit with two wires brought out as pairs of pins, so that the loop
* benches can put a probe in them: xp (the OTA's side) and xpl (logel's xp pin), and vcmfb (the
* CMFB diode's side) and vcmfbo (the gates of the OTA's sinks). gralp joins each pair.
.subckt gralp vdd vss vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5
Xcore vdd vss vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 xp xp vcmfb vcmfb
+ gralp_core
.ends gralp

.subckt gralp_core vdd vss vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5
+ xp xpl vcmfb vcmfbo
Xbias ibias vbp vbpc vbnc wellp idac idacc vdd vss bias
Xota vcmd pip xp xn fp fn vcmfbo vbp vbpc vbnc vdd vss ota
Xcmfb xp xn vcmd vcmfb vbp vdd vss cmfb
Xlog pip xpl bodyn wellp vdd vss logel
Xlogj pip vss junctions_logel
Xdac trim0 trim1 trim2 trim3 trim4 trim5 fp fn idac idacc vdd vss trimdac
* output isolation: ~100 kOhm of rppd (1u x 387u) between each OTA output and its pin keeps
* the reading's 2 pF out of the clamp loop above ~1 MHz (carries no DC current: outp = xp)
XRIP xp outp vss rppd w=1u l=387u
XRIN xn outn vss rppd w=1u l=387u
Xw pip xp xn outp outn vcmd bodyn wellp idac idacc vss wires_gralp
.ends gralp_core
