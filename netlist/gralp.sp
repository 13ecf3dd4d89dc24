* gralp: one channel of the log-feedback voltage clamp and its references (top level of the macro).
* The channel's five blocks, logref beside them, and the two output isolation resistors; no ideal element.
.include wires.sp
.include junctions.sp
.include ota.sp
*   vdd, vss   3.0-3.6 V supply            vcmd  command: bath + Vclamp (gates, and the CMFB's
*   pip        pipette node                      sense cap of 21 pF, which carries next to nothing)
*   ibias      2 uA reference in           outp, outn  the reading outp - outn (2 pF outside)
*                                          trim0..trim5  static offset code (0 or vdd)
*   refp, refpk, refn, refnk, refc   logref's buffered references and their common node
* junctions.sp holds logel's replica wells' substrate junction, beside logel (not extracted).
* gralp_core is the channel with two wires brought out as pairs of pins, so that the loop
* benches can put a probe in them: xp (the OTA's side) and xpl (logel's xp pin), and vcmfb (the
* CMFB diode's side) and vcmfbo (the gates of the OTA's sinks); and the bias block's vbp and vbnc,
* which logref's gates take. gralp joins each pair; gralp_channel is gralp without logref.
.subckt gralp vdd vss vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5
+ refp refpk refn refnk refc
Xcore vdd vss vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 xp xp vcmfb vcmfb
+ vbp vbnc gralp_core
* logref hangs on the channel's bias lines by gates alone (ibias, vbp, vbnc), so it draws no DC
* current from them: the channel's DC state is the same with and without it
Xref refp refpk refn refnk refc ibias vbp vbnc vdd vss logref
Xwr refp refpk refn refnk refc vss wires_logref
.ends gralp

* the channel alone: the benches that measure the channel's own figures at DC, where logref is
* gates on the bias lines and changes nothing (doc/notes/logref-in-the-macro.md)
.subckt gralp_channel vdd vss vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5
Xcore vdd vss vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 xp xp vcmfb vcmfb
+ vbp vbnc gralp_core
.ends gralp_channel

.subckt gralp_core vdd vss vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5
+ xp xpl vcmfb vcmfbo vbp vbnc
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
