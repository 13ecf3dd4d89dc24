Gralp OTA open loop: differential gain, gain to xp, common-mode conductance (DR1, DR8)
* The OTA with its real loads; the clamp loop replaced by a DC-only unity feedback from xp to inn.
.include ../netlist/ota.sp
* Its loads: bias, cmfb (sense resistors attached), trimdac at code 32, the output isolation
* resistors and the reading's 2 pF. The DC-only feedback (1 TOhm with 1 F to the AC source) puts
* the operating point where the clamp's is (xp at vcmd) while the AC gain is open loop.
.param vdd=3.3 vcm=1.5
Vdd vdd 0 {vdd}
Iib vdd ibias 2u
Ribp vdd ibias 100Meg
Vcmd vcmd 0 {vcm}
Xbias ibias vbp vbpc vbnc ifp idac idacc vdd 0 bias
Xota vcmd inn xp xn fp fn vcmfb vbp vbpc vbnc vdd 0 ota
Xcmfb xp xn vcmd vcmfb vbp vdd 0 cmfb
Xdac 0 0 0 0 0 vdd fp fn idac idacc vdd 0 trimdac
* logel's well current lands on a dummy load here (the element itself is absent)
Rfp ifp 0 1Meg
XRIP xp outp 0 rppd w=1u l=387u
XRIN xn outn 0 rppd w=1u l=387u
Cread outp outn 2p
Rfb xp inn 1T
Cfb inn vac 1
Vac vac 0 dc 0 ac 1
* common-mode test currents, switched on for the second AC run
Icp xp 0 dc 0 ac 0
Icn xn 0 dc 0 ac 0
.control
save v(xota.qp) v(xota.tail) v(xp) v(xn) v(fp) v(fn) v(vcmfb) v(inn) v(vbnc) v(vbpc) v(vbp) i(vdd)
op
print v(xp) v(xn) v(fp) v(fn) v(vcmfb) v(vbp) v(vbpc) v(vbnc) v(xota.qp) v(xota.tail)
let idd_ua = -i(vdd)*1e6
print idd_ua
ac dec 10 1 1e9
let adm = db(v(xp)-v(xn))
let axp = db(v(xp))
meas ac adm_db find adm at=10
meas ac axp_db find axp at=10
meas ac ugf_hz when adm=0
alter @vac[acmag]=0
alter @icp[acmag]=1e-6
alter @icn[acmag]=1e-6
ac dec 10 10 1e3
let zcm = mag((v(xp)+v(xn))/2)/1e-6
meas ac zcm10 find zcm at=10
let gcm_ms = 1e3/zcm10
print gcm_ms
.endc
.end
