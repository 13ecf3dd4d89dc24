* Gralp bench fixture: the parts that every whole-macro bench shares.
* Outside the macro: ideal sources stand only where a tester or a cell would, behind real impedances.
.param vclamp=0 code=32 cell=0 iin=0 cpip=5p vcm0=0
* The common bench parts of the architecture's rows and benches; included by the decks and by
* the ngspice tester of the trim procedure.
* Parameters a deck may change with alterparam (then reset):
*   vclamp  command about the bath, V              code   trim code 0..63 (32 = mid)
*   cell    0: current source (iin) with 1 GOhm and the pipette capacitance, returned to vcmd
*           1: cell model 1, 1 GOhm to the bath
*           2: cell model 2, 5 MOhm pipette into Rm 120 MOhm || Cm 228 pF, to the bath
*   iin     current driven out of pip when cell=0, A (I > 0 flows out of pip)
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
.param rc0='cell==0 ? 1e9 : 1e18'

* supply and the macro
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Xdut vdd 0 vcmd pip outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 gralp

* bath 1.5 V through 100 Ohm; command = bath + Vclamp through 1 kOhm
Vbath bath0 0 {vbath}
Rbath bath0 bath 100
Vcmd vcmd0 0 dc {vbath+vclamp} pwl(0 {vbath+vclamp} 1 {vbath+vclamp})
Rcmd vcmd0 vcmd 1k

* reference current 2 uA into the macro, 100 MOhm across the source
Iib vdd ibias dc 2u pwl(0 2u 1 2u)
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

* the pip wire: a 0 V source that carries everything the bench draws from pip (I > 0 out of pip)
Vipip pip pcell 0
Cpip pcell 0 {cpip}
* cell 0: current source with 1 GOhm, both returned to vcmd
Iin pcell vcmd {iin0}
Rc0 pcell vcmd {rc0}
* cell 1: 1 GOhm to the bath
Rc1 pcell bath {rc1}
* cell 2: 5 MOhm pipette, then Rm || Cm to the bath
Rpip2 pcell cm2 {rpip2}
Rm2 cm2 bath 120Meg
Cm2 cm2 bath 228p ic={vcm0}
