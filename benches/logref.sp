logref bench: the references, the copies' currents and leakage, the buffers and the supply
* logref alone on the bias block, fed as the fixture feeds it: 2 uA into ibias, 100 MOhm across.
.include ../netlist/bias.sp
.param vdd=3.3
Vdd vdd 0 {vdd}
* logref's own supply, so that its current is measured alone
Vddr vddr 0 {vdd}
Iib vdd ibias 2u
Ribp vdd ibias 100Meg
* the bias block's current outputs (logel's wells, the trim DAC) sink into vss here
Xbias ibias vbp vbpc vbnc ifp idac idacc vdd 0 bias
Vifp ifp 0 0
Vidac idac 0 0
Vidacc idacc 0 0
Xdut refp refpk refn refnk refc ibias vbp vbnc vddr 0 logref
* the corner's temperature, for VT
Btk tk 0 v=temper

.control
set num_threads=1
save v(refp) v(refpk) v(refn) v(refnk) v(refc) v(ibias) v(vdd) v(tk) v(xdut.spa) v(xdut.spb)
+ v(xdut.sna) v(xdut.snb) v(xdut.cm) v(xdut.bodyr) i(Vddr)
* Every figure is read at the end of a 3 ms transient that starts from the operating point, so
* that a point that ngspice reached by its transient fallback has settled all the same (the
* copies' nodes are ~1 MOhm with the buffers' gates on them). settle_uv: the largest change of
* V_p, dV_p, V_n, dV_n over the last millisecond.
op
tran 10u 3m
let kk = length(time) - 1
let t2 = floor(mean(time lt 2m)*length(time) + 0.5)
let vpv = v(refp) - v(refc)
let dvpv = v(refpk) - v(refp)
let vnv = v(refc) - v(refn)
let dvnv = v(refn) - v(refnk)
let s1 = abs(vpv[kk] - vpv[t2])
let s2 = abs(dvpv[kk] - dvpv[t2])
let s3 = abs(vnv[kk] - vnv[t2])
let s4 = abs(dvnv[kk] - dvnv[t2])
let s12 = (s1 gt s2)*s1 + (s1 le s2)*s2
let s34 = (s3 gt s4)*s3 + (s3 le s4)*s4
let settle_uv = 1e6*((s12 gt s34)*s12 + (s12 le s34)*s34)

* V_s and dV_s as the readout reads them, through the buffers (mV); n_s = dV_s / (VT ln K)
let kr = 30
let vt = 1.380649e-23*(v(tk)[kk] + 273.15)/1.602176634e-19
let vp_mv = 1000*vpv[kk]
let dvp_mv = 1000*dvpv[kk]
let vn_mv = 1000*vnv[kk]
let dvn_mv = 1000*dvnv[kk]
let n_p = dvpv[kk]/(vt*ln(kr))
let n_n = dvnv[kk]/(vt*ln(kr))

* The copies' currents (the channel currents of their segments, summed) against their designed
* fractions of the current into ibias: Iref = ibias / 100, K Iref = 30 ibias / 100; kp, kn: the
* pair's ratio against K
let iib = 2e-6 + (v(vdd)[kk] - v(ibias)[kk])/100e6
let ipa = 0
let ipb = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let ipa = ipa + @n.xdut.xpa{$k}.nsg13_hv_pmos[ids]
  let ipb = ipb + @n.xdut.xpb{$k}.nsg13_hv_pmos[ids]
end
let ina = 0
let inb = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let ina = ina + @n.xdut.xna{$k}.nsg13_hv_nmos[ids]
  let inb = inb + @n.xdut.xnb{$k}.nsg13_hv_nmos[ids]
end
let ipa_err_pct = 100*(ipa/(iib/100) - 1)
let ipb_err_pct = 100*(ipb/(kr*iib/100) - 1)
let ina_err_pct = 100*(ina/(iib/100) - 1)
let inb_err_pct = 100*(inb/(kr*iib/100) - 1)
let kp_err_pct = 100*(ipb/(kr*ipa) - 1)
let kn_err_pct = 100*(inb/(kr*ina) - 1)

* Net junction leakage of each copy's driven node, in % of the copy's current: the copy's
* current less the channel current of the mirror device that drives the node, i.e. the copy's
* source junctions and the mirror's drain junction (P: into the node from the wells; N: out of
* it into the wells)
let leak_pa_pct = 100*(ipa - @n.xdut.xpu8.nsg13_hv_pmos[ids])/ipa
let leak_pb_pct = 100*(ipb - @n.xdut.xpk8.nsg13_hv_pmos[ids])/ipb
let leak_na_pct = 100*(ina - @n.xdut.xnu1.nsg13_hv_nmos[ids])/ina
let leak_nb_pct = 100*(inb - @n.xdut.xnk1.nsg13_hv_nmos[ids])/inb

* Buffers: each one's level shift less that of refc's buffer, which it is read against (mV);
* shift_c_mv: refc's own (its Vsg). os_pk_mv - os_p_mv is what the buffers add to dV_p.
let shc = v(refc)[kk] - v(xdut.cm)[kk]
let shift_c_mv = 1000*shc
let os_p_mv = 1000*(v(refp)[kk] - v(xdut.spa)[kk] - shc)
let os_pk_mv = 1000*(v(refpk)[kk] - v(xdut.spb)[kk] - shc)
let os_n_mv = 1000*(v(refn)[kk] - v(xdut.sna)[kk] - shc)
let os_nk_mv = 1000*(v(refnk)[kk] - v(xdut.snb)[kk] - shc)

* Supply current of logref alone (uA); the two ends of its range: the top follower source's
* headroom (vdd - refpk, V) and the N copies' well (bodyr, V), above the well sink's saturation
let idd_ua = -1e6*i(Vddr)[kk]
let top_headroom_v = v(vdd)[kk] - v(refpk)[kk]
let bodyr_v = v(xdut.bodyr)[kk]

print vp_mv dvp_mv vn_mv dvn_mv n_p n_n
print ipa_err_pct ipb_err_pct ina_err_pct inb_err_pct kp_err_pct kn_err_pct
print leak_pa_pct leak_pb_pct leak_na_pct leak_nb_pct
print shift_c_mv os_p_mv os_pk_mv os_n_mv os_nk_mv
print idd_ua top_headroom_v bodyr_v settle_uv
.endc
.end
