ota_pair bench: each side's transconductance and the pair's input offset, biased as in the OTA
* 40 uA a side from an ideal tail, gates at 1.5 V (vcmd and pip), drains held at the folding nodes' 0.45 V
.param vdd=3.3 vcm=1.5 vfold=0.45
.csparam vcm={vcm}
Vdd vdd 0 {vdd}
Itail vdd s 80u
* a farad from the sources to ground: at 10 Hz each side's gm is read alone, with s held still
Cs s 0 1
Vga ga 0 dc {vcm} ac 1
Vgb gb 0 dc {vcm} ac 1
Vda da 0 {vfold}
Vdb db 0 {vfold}
Xdut da db ga gb s ota_pair
.control
set num_threads=1
save i(vda) i(vdb) v(s)
op
let ida_ua = i(vda)*1e6
let idb_ua = i(vdb)*1e6
let vsg_a = v(s) - vcm
print ida_ua idb_ua vsg_a
* gm of each side: with s held still, each drain's AC current is its own gate's 1 V times its gm
ac lin 3 5 20
let ga = mag(i(vda))*1e3
let gb = mag(i(vdb))*1e3
meas ac gma_ms find ga at=10
meas ac gmb_ms find gb at=10
* the figure is the weaker side's
let gm_ms = (gma_ms + gmb_ms)/2 - abs(gma_ms - gmb_ms)/2
print gm_ms
* input offset: ga - gb where both drains carry equal currents (gb at vcm, ga swept by 0.05 mV)
let lo = vcm - 0.01
let hi = vcm + 0.01
dc Vga $&lo $&hi 50u
let idiff = i(vda) - i(vdb)
meas dc vga_bal when idiff=0
let offset_mv = (vga_bal - vcm)*1e3
print offset_mv
.endc
.end
