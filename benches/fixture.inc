* Gralp bench fixture: the parts that every whole-macro bench shares.
* Outside the macro: ideal sources stand only where a tester or a cell would, behind real impedances.
.param vclamp=0 code=32 cell=0 iin=0 ilog=0 cpip=5p vcm0=0 ibias_a=2u
* The common bench parts of the architecture's rows and benches; included by the decks and by
* the ngspice tester of the trim procedure.
* Parameters a deck may change with alterparam (then reset):
*   vclamp  command about the bath, V              code   trim code 0..63 (32 = mid)
*   cell    0: current source (iin) with 1 GOhm and the pipette capacitance, returned to vcmd
*           1: cell model 1, 1 GOhm to the bath
*           2: cell model 2, 5 MOhm pipette into Rm 120 MOhm || Cm 228 pF, to the bath
*   iin     current driven out of pip when cell=0, A (I > 0 flows out of pip)
*   ilog    +1 or -1: the log source drives ilog 10^v(lgi) A out of pip when cell=0 (else 0)
*   ibias_a the reference current into ibias, A (2 uA; a bench of its tolerance moves it)
*   cpip    pipette capacitance at pip, F
*   vdd     supply, set by the corner
*   vcm0    initial voltage on Cm of cell model 2 (used by a transient with uic), V
* Vdd and Vcmd also carry a constant PWL, so that a transient deck can replace it with
* alter @vdd[pwl] = [...] and @iib[pwl] (supply ramp) and alter @vcmd[pwl] = [...] (protocol).
.param vbath=1.5
* rail of each trim bit: bit k of code, driven to vdd or 0 through 1 kOhm
.param b0='vdd*(floor(code/1)-2*floor(code/2))'
.param b1='vdd*(floor(code/2)-2*floor(code/4))'
.param b2='vdd*(floor(code/4)-2*floor(code/8))'
.param b3='vdd*(floor(code/8)-2*floor(code/16))'
.param b4='vdd*(floor(code/16)-2*floor(code/32))'
.param b5='vdd*(floor(code/32)-2*floor(code/64))'
* cell model switches: an unused path is 1e18 Ohm, which carries no current at these voltages
.param rc1='cell==1 ? 1e9 : 1e18'
.param rpip2='cell==2 ? 5e6 : 1e18'
.param iin0='cell==0 ? iin : 0'
.param ilog0='cell==0 ? ilog : 0'
.param rc0='cell==0 ? 1e9 : 1e18'

* supply (each deck instantiates the macro on the fixture's nets, below)
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* bath 1.5 V through 100 Ohm; command = bath + Vclamp through 1 kOhm
Vbath bath0 0 {vbath}
Rbath bath0 bath 100
Vcmd vcmd0 0 dc {vbath+vclamp} pwl(0 {vbath+vclamp} 1 {vbath+vclamp})
Rcmd vcmd0 vcmd 1k

* reference current 2 uA into the macro, 100 MOhm across the source
Iib vdd ibias dc {ibias_a} pwl(0 {ibias_a} 1 {ibias_a})
Ribp vdd ibias 100Meg

* trim pins through 1 kOhm
Vt0 t0s 0 {b0}
Rt0 t0s trim0 1k
Vt1 t1s 0 {b1}
Rt1 t1s trim1 1k
Vt2 t2s 0 {b2}
Rt2 t2s trim2 1k
Vt3 t3s 0 {b3}
Rt3 t3s trim3 1k
Vt4 t4s 0 {b4}
Rt4 t4s trim4 1k
Vt5 t5s 0 {b5}
Rt5 t5s trim5 1k

* the reading's load, 2 pF across the outputs
Cread outp outn 2p

* The macro, as a deck instantiates it on these nets: the whole macro (gralp, with logref's
* references loaded as the tester and the converter load them),
*   Xdut vdd 0 vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5
*   + refp refpk refn refnk refc gralp
*   Xrl refp refpk refn refnk refc refs_load
* or the channel alone (gralp_channel, the same pins less the references), where a bench
* measures the channel's own figures and logref, gates on the bias lines, changes nothing.
* refs_load: each reference into a converter's input, 1 pF, and its 100 fF of wiring to it
.subckt refs_load refp refpk refn refnk refc
Crp refp 0 1.1p
Crpk refpk 0 1.1p
Crn refn 0 1.1p
Crnk refnk 0 1.1p
Crc refc 0 1.1p
.ends refs_load

* the pip wire: a 0 V source that carries everything the bench draws from pip (I > 0 out of pip)
Vipip pip pcell 0
Cpip pcell 0 {cpip}
* cell 0: current source with 1 GOhm, both returned to vcmd
Iin pcell vcmd {iin0}
* and its log source: ilog 10^v(lgi) A out of pip (ilog +1 or -1 with cell 0, else 0), so that a
* DC sweep of Vlgi steps the current in decades, each point from its neighbour
Vlgi lgi 0 -9
Bilog pcell vcmd I = {ilog0} * pow(10, v(lgi))
Rc0 pcell vcmd {rc0}
* cell 1: 1 GOhm to the bath
Rc1 pcell bath {rc1}
* cell 2: 5 MOhm pipette, then Rm || Cm to the bath
Rpip2 pcell cm2 {rpip2}
Rm2 cm2 bath 120Meg
Cm2 cm2 bath 228p ic={vcm0}
