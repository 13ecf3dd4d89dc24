logel_leak bench: net junction current into pip at I = 0, with xp = pip = 1.5 V
.include ../netlist/junctions.sp
.param vp=1.5
Vdd vdd 0 {vdd}
Vss vss 0 0
* pip held at vp through a meter; xp follows pip, so MN and MP carry no channel current
Vpip pips 0 {vp}
Vm pips pip 0
Exp xp 0 pip 0 1
Xdut pip xp bodyn wellp vdd vss logel
Xj pip vss junctions_logel
* stand-in for the bias block's wells' source: 1 uA into wellp (FP and the stack), with a
* cascoded source's 1 GOhm; bodyn takes no current from outside
Iwp vdd wellp 1u
Rwp vdd wellp 1G
.control
set num_threads=1
op
* leak_fa: current from the element into pip (the meter's current into pip, negated), fA;
* vbw_mv: Vb - Vw, the wells' offsets, on which the replica's match to MP's drain rests
let leak_fa = -1e15*i(Vm)
let vbw_mv = 1000*((v(pip) - v(bodyn)) - (v(wellp) - v(pip)))
print leak_fa
print vbw_mv
.endc
.end
