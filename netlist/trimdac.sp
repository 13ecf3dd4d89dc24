* trimdac: 6-bit binary-weighted offset-trim current DAC.
* Bit k sinks 2^k Iu, steered to folding node fp (bit 1) or fn (bit 0): dI = (2c - 63) Iu.
.include wires.sp
.subckt trimdac trim0 trim1 trim2 trim3 trim4 trim5 fp fn idac idacc vdd vss
*   trim0..trim5  static code pins (0 or vdd)    fp, fn  the OTA's folding nodes
*   idac  0.5 uA reference (8 Iu)                idacc   0.25 uA for the cascode gate
* One code step moves the input offset by 2 Iu / gm, the range is +-63 Iu / gm.
* reference: eight units (8u/4u, 8 fingers) at 0.5 uA, so Iu = 62.5 nA; cascoded like the
* bits, with its gate taken from the cascode's drain, so that its Vds equals theirs
XMR xr idac vss vss sg13_hv_nmos w=8u l=4u ng=8
XMRC idac idacc xr vss sg13_hv_nmos w=16u l=1u ng=8
* cascode gate: 0.25 uA through a weak 1u/10u diode puts idacc one unit's Vgs plus ~0.15 V
* above vss, so the unit sinks (weak inversion) keep ~4 VT across them and the bits work
* with the folding nodes down to ~0.35 V
XMCB idacc idacc vss vss sg13_hv_nmos w=1u l=10u
* bit 0: 1 Iu. Unit 1u/4u a finger, one instance a bit (bits mismatch each other);
* switches 1u/0.5u, on with the gate at vdd and the source near 0.3 V
XMU0 u0 idac vss vss sg13_hv_nmos w=1u l=4u ng=1
XMC0 d0 idacc u0 vss sg13_hv_nmos w=2u l=1u ng=1
XSP0 fp t0 d0 vss sg13_hv_nmos w=1u l=0.5u
XSN0 fn tb0 d0 vss sg13_hv_nmos w=1u l=0.5u
* thick-oxide inverters: tb0 = not trim0, t0 = trim0 buffered
XIP0 tb0 trim0 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN0 tb0 trim0 vss vss sg13_hv_nmos w=0.5u l=0.5u
XJP0 t0 tb0 vdd vdd sg13_hv_pmos w=1u l=0.5u
XJN0 t0 tb0 vss vss sg13_hv_nmos w=0.5u l=0.5u
* bit 1: 2 Iu. Unit 1u/4u a finger, one instance a bit (bits mismatch each other);
* switches 1u/0.5u, on with the gate at vdd and the source near 0.3 V
XMU1 u1 idac vss vss sg13_hv_nmos w=2u l=4u ng=2
XMC1 d1 idacc u1 vss sg13_hv_nmos w=4u l=1u ng=2
XSP1 fp t1 d1 vss sg13_hv_nmos w=1u l=0.5u
XSN1 fn tb1 d1 vss sg13_hv_nmos w=1u l=0.5u
* thick-oxide inverters: tb1 = not trim1, t1 = trim1 buffered
XIP1 tb1 trim1 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN1 tb1 trim1 vss vss sg13_hv_nmos w=0.5u l=0.5u
XJP1 t1 tb1 vdd vdd sg13_hv_pmos w=1u l=0.5u
XJN1 t1 tb1 vss vss sg13_hv_nmos w=0.5u l=0.5u
* bit 2: 4 Iu. Unit 1u/4u a finger, one instance a bit (bits mismatch each other);
* switches 1u/0.5u, on with the gate at vdd and the source near 0.3 V
XMU2 u2 idac vss vss sg13_hv_nmos w=4u l=4u ng=4
XMC2 d2 idacc u2 vss sg13_hv_nmos w=8u l=1u ng=4
XSP2 fp t2 d2 vss sg13_hv_nmos w=1u l=0.5u
XSN2 fn tb2 d2 vss sg13_hv_nmos w=1u l=0.5u
* thick-oxide inverters: tb2 = not trim2, t2 = trim2 buffered
XIP2 tb2 trim2 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN2 tb2 trim2 vss vss sg13_hv_nmos w=0.5u l=0.5u
XJP2 t2 tb2 vdd vdd sg13_hv_pmos w=1u l=0.5u
XJN2 t2 tb2 vss vss sg13_hv_nmos w=0.5u l=0.5u
* bit 3: 8 Iu. Unit 1u/4u a finger, one instance a bit (bits mismatch each other);
* switches 1u/0.5u, on with the gate at vdd and the source near 0.3 V
XMU3 u3 idac vss vss sg13_hv_nmos w=8u l=4u ng=8
XMC3 d3 idacc u3 vss sg13_hv_nmos w=16u l=1u ng=8
XSP3 fp t3 d3 vss sg13_hv_nmos w=1u l=0.5u
XSN3 fn tb3 d3 vss sg13_hv_nmos w=1u l=0.5u
* thick-oxide inverters: tb3 = not trim3, t3 = trim3 buffered
XIP3 tb3 trim3 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN3 tb3 trim3 vss vss sg13_hv_nmos w=0.5u l=0.5u
XJP3 t3 tb3 vdd vdd sg13_hv_pmos w=1u l=0.5u
XJN3 t3 tb3 vss vss sg13_hv_nmos w=0.5u l=0.5u
* bit 4: 16 Iu. Unit 1u/4u a finger, one instance a bit (bits mismatch each other);
* switches 1u/0.5u, on with the gate at vdd and the source near 0.3 V
XMU4 u4 idac vss vss sg13_hv_nmos w=16u l=4u ng=16
XMC4 d4 idacc u4 vss sg13_hv_nmos w=32u l=1u ng=16
XSP4 fp t4 d4 vss sg13_hv_nmos w=1u l=0.5u
XSN4 fn tb4 d4 vss sg13_hv_nmos w=1u l=0.5u
* thick-oxide inverters: tb4 = not trim4, t4 = trim4 buffered
XIP4 tb4 trim4 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN4 tb4 trim4 vss vss sg13_hv_nmos w=0.5u l=0.5u
XJP4 t4 tb4 vdd vdd sg13_hv_pmos w=1u l=0.5u
XJN4 t4 tb4 vss vss sg13_hv_nmos w=0.5u l=0.5u
* bit 5: 32 Iu. Unit 1u/4u a finger, one instance a bit (bits mismatch each other);
* switches 1u/0.5u, on with the gate at vdd and the source near 0.3 V
XMU5 u5 idac vss vss sg13_hv_nmos w=32u l=4u ng=32
XMC5 d5 idacc u5 vss sg13_hv_nmos w=64u l=1u ng=32
XSP5 fp t5 d5 vss sg13_hv_nmos w=1u l=0.5u
XSN5 fn tb5 d5 vss sg13_hv_nmos w=1u l=0.5u
* thick-oxide inverters: tb5 = not trim5, t5 = trim5 buffered
XIP5 tb5 trim5 vdd vdd sg13_hv_pmos w=1u l=0.5u
XIN5 tb5 trim5 vss vss sg13_hv_nmos w=0.5u l=0.5u
XJP5 t5 tb5 vdd vdd sg13_hv_pmos w=1u l=0.5u
XJN5 t5 tb5 vss vss sg13_hv_nmos w=0.5u l=0.5u
Xw idacc idac fp fn vss wires_trimdac
.ends trimdac
