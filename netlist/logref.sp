* logref: references of the log element over temperature, per polarity at Iref and K Iref.
* Copies of logel's MP and MN fingers in the one-offset wells, fed from ibias, buffered on die.
.subckt logref refp refpk refn refnk refc ibias vbp vbnc vdd vss
*   refp, refpk   buffered sources of the P copies at Iref_p and K Iref_p (MP's kind)
*   refn, refnk   buffered sources of the N copies at Iref_n and K Iref_n (MN's kind)
*   refc          buffered common node cm (the copies' gates and drains), read against by all four
*   ibias         gate of the bias block's 2 uA diode (gate load only): every copy current is a
*                 designed fraction of ibias
*   vbp           the bias block's PMOS source gate (gate load only): the copies' wells' current
*                 as the bias block's XMFP gives logel's, and the common node's stack current
*   vbnc          the bias block's NMOS cascode gate (gate load only)
* Designed numbers for the readout, ln(|I| / Iref_s) = ln K (|R| / 2 - V_s - c_s) / dV_s + ln M_s,
* with V_p = refp - refc, dV_p = refpk - refp, V_n = refc - refn, dV_n = refn - refnk:
*   K = 30 for both polarities (copies at Iref and 30 Iref, same width)
*   M_p = 1/2: each P copy is 144 fingers of MP's 9.722u, twice MP (72 fingers)
*   M_n = 1/20: each N copy is 20 times MN (20 x 22 fingers of 9.545u)
*   Iref_p = Iref_n = ibias / 100 (20 nA at ibias 2 uA); K Iref_s = 30 ibias / 100
* So the P copy at Iref_p runs at the density of MP at 10 nA (M_p Iref_p), the N copy at that of
* MN at 1 nA (M_n Iref_n); the K copies at 300 nA and 30 nA.
* Why these densities: a P copy's source junction (p+ in wellr, reversed by Vw - V_p) leaks into
* the source node and adds to the copy's current. By the kit's table (ff, 70 C) that is ~20 fA per
* um of width for the source's half at 0.4-0.5 V reverse, against 14 pA per um at MP's 10 nA and
* 1.4 pA per um at 1 nA: the P pair sits at MP's upper decades to keep it near 0.1 %. n+ in the
* p-well leaks ~20 times less per um, so the N pair sits at MN's middle decades. K = 30 is the
* largest ratio whose upper P copy stays near inversion coefficient 3e-3 (MP's 300 nA); the larger
* dV_s, the smaller a share of it the scale pair's offset (constant in volts) is.

* The copies' wells: the one offset of logel, copied device for device (FP, DA, DB, MQ, MS),
* with cm in pip's place, so that wellr = cm + Vw and bodyr = cm - Vw with logel's Vw at every
* corner, temperature and supply. XMW is a copy of the bias block's XMFP (4u/8u on vbp, 1 uA),
* so the copies' wells follow the supply as logel's do. The P copies, XFR and XDAR share the
* n-well wellr; the N copies sit in an isolated p-well on nBuLay (bodyr); XDBR in an n-well of
* its own on cmc, as DB in logel.
XMW wellr vbp vdd vdd sg13_hv_pmos w=4u l=8u
XFR qr cm wellr wellr sg13_hv_pmos w=16u l=10u ng=1
XDAR cmc cmc wellr wellr sg13_hv_pmos w=16u l=10u ng=1
XDBR bodyr bodyr cmc cmc sg13_hv_pmos w=16u l=10u ng=1
XMQR qr qr qr2 vss sg13_hv_nmos w=5u l=10u ng=1
XMQR2 qr2 qr vss vss sg13_hv_nmos w=5u l=10u ng=1
XMSR bodyr qr sr2 vss sg13_hv_nmos w=5u l=10u ng=1
XMSR2 sr2 qr vss vss sg13_hv_nmos w=5u l=10u ng=1

* cm: the common node, held by a diode stack that takes the P copies' current in and gives the N
* copies' current out (equal by design, so the stack carries its own 0.5 uA +- the mirrors'
* mismatch). XCP is FP's device at FP's current, so cm - ca = Vw and bodyr = cm - Vw sits at
* XCN's Vgs: the stack follows Vw down with temperature, which keeps both ends in range, the top
* (refpk's follower source at ss 0 C 3.0 V) and the bottom (bodyr, XMSR's drain, at ff 70 C).
* XCN: 800u/1u, deep in weak inversion, for the lowest Vgs that the bottom allows.
XMCS cm vbp vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XCP ca ca cm cm sg13_hv_pmos w=16u l=10u ng=1
XCN ca ca vss vss sg13_hv_nmos w=800u l=1u ng=80

* Reference current: XNR is ten of the bias block's diode unit (2u/4u) in series, 1/10 of ibias
* (200 nA) at the diode's density; XNC (gate vbnc) holds XNR's drain at vbnc less a Vgs, so that
* the current does not follow the supply. It feeds the P diode XPD.
XNC xpd vbnc nrc vss sg13_hv_nmos w=4u l=4u ng=1
XNR1 nrc ibias nr1 vss sg13_hv_nmos w=2u l=4u ng=1
XNR2 nr1 ibias nr2 vss sg13_hv_nmos w=2u l=4u ng=1
XNR3 nr2 ibias nr3 vss sg13_hv_nmos w=2u l=4u ng=1
XNR4 nr3 ibias nr4 vss sg13_hv_nmos w=2u l=4u ng=1
XNR5 nr4 ibias nr5 vss sg13_hv_nmos w=2u l=4u ng=1
XNR6 nr5 ibias nr6 vss sg13_hv_nmos w=2u l=4u ng=1
XNR7 nr6 ibias nr7 vss sg13_hv_nmos w=2u l=4u ng=1
XNR8 nr7 ibias nr8 vss sg13_hv_nmos w=2u l=4u ng=1
XNR9 nr8 ibias nr9 vss sg13_hv_nmos w=2u l=4u ng=1
XNR10 nr9 ibias vss vss sg13_hv_nmos w=2u l=4u ng=1

* P mirror: a unit is 2u/80u (eight 2u/10u in series; the model's longest L is 10u), strong
* enough inversion at 20 nA (IC ~10) that a unit's Vt mismatch is a small current error (gm/I
* ~8 /V against ~30 /V in weak inversion), since the pair's ratio error enters dV_p; and a long
* enough stack that the outputs do not follow the supply. Every group is units in parallel
* (fingers of one unit width), so the designed ratios are counts: the diode XPD 10 units
* (200 nA), XPU 1 unit (Iref_p), XPK 30 units (K Iref_p), XPF 10 units into the N diode. XPU
* and XPK are separate instances (they must mismatch), interleaved about one centre.
XPD1 pd1 xpd vdd vdd sg13_hv_pmos w=20u l=10u ng=10
XPD2 pd2 xpd pd1 vdd sg13_hv_pmos w=20u l=10u ng=10
XPD3 pd3 xpd pd2 vdd sg13_hv_pmos w=20u l=10u ng=10
XPD4 pd4 xpd pd3 vdd sg13_hv_pmos w=20u l=10u ng=10
XPD5 pd5 xpd pd4 vdd sg13_hv_pmos w=20u l=10u ng=10
XPD6 pd6 xpd pd5 vdd sg13_hv_pmos w=20u l=10u ng=10
XPD7 pd7 xpd pd6 vdd sg13_hv_pmos w=20u l=10u ng=10
XPD8 xpd xpd pd7 vdd sg13_hv_pmos w=20u l=10u ng=10
XPU1 pu1 xpd vdd vdd sg13_hv_pmos w=2u l=10u ng=1
XPU2 pu2 xpd pu1 vdd sg13_hv_pmos w=2u l=10u ng=1
XPU3 pu3 xpd pu2 vdd sg13_hv_pmos w=2u l=10u ng=1
XPU4 pu4 xpd pu3 vdd sg13_hv_pmos w=2u l=10u ng=1
XPU5 pu5 xpd pu4 vdd sg13_hv_pmos w=2u l=10u ng=1
XPU6 pu6 xpd pu5 vdd sg13_hv_pmos w=2u l=10u ng=1
XPU7 pu7 xpd pu6 vdd sg13_hv_pmos w=2u l=10u ng=1
XPU8 spa xpd pu7 vdd sg13_hv_pmos w=2u l=10u ng=1
XPK1 pk1 xpd vdd vdd sg13_hv_pmos w=60u l=10u ng=30
XPK2 pk2 xpd pk1 vdd sg13_hv_pmos w=60u l=10u ng=30
XPK3 pk3 xpd pk2 vdd sg13_hv_pmos w=60u l=10u ng=30
XPK4 pk4 xpd pk3 vdd sg13_hv_pmos w=60u l=10u ng=30
XPK5 pk5 xpd pk4 vdd sg13_hv_pmos w=60u l=10u ng=30
XPK6 pk6 xpd pk5 vdd sg13_hv_pmos w=60u l=10u ng=30
XPK7 pk7 xpd pk6 vdd sg13_hv_pmos w=60u l=10u ng=30
XPK8 spb xpd pk7 vdd sg13_hv_pmos w=60u l=10u ng=30
XPF1 pf1 xpd vdd vdd sg13_hv_pmos w=20u l=10u ng=10
XPF2 pf2 xpd pf1 vdd sg13_hv_pmos w=20u l=10u ng=10
XPF3 pf3 xpd pf2 vdd sg13_hv_pmos w=20u l=10u ng=10
XPF4 pf4 xpd pf3 vdd sg13_hv_pmos w=20u l=10u ng=10
XPF5 pf5 xpd pf4 vdd sg13_hv_pmos w=20u l=10u ng=10
XPF6 pf6 xpd pf5 vdd sg13_hv_pmos w=20u l=10u ng=10
XPF7 pf7 xpd pf6 vdd sg13_hv_pmos w=20u l=10u ng=10
XPF8 xnd xpd pf7 vdd sg13_hv_pmos w=20u l=10u ng=10

* N mirror: a unit is 2u/100u (ten 2u/10u in series), IC ~5 at 20 nA: the NMOS needs the longer
* stack for the same inversion. XND 10 units (200 nA), XNU 1 unit (Iref_n), XNK 30 units.
XND1 xnd xnd nd1 vss sg13_hv_nmos w=20u l=10u ng=10
XND2 nd1 xnd nd2 vss sg13_hv_nmos w=20u l=10u ng=10
XND3 nd2 xnd nd3 vss sg13_hv_nmos w=20u l=10u ng=10
XND4 nd3 xnd nd4 vss sg13_hv_nmos w=20u l=10u ng=10
XND5 nd4 xnd nd5 vss sg13_hv_nmos w=20u l=10u ng=10
XND6 nd5 xnd nd6 vss sg13_hv_nmos w=20u l=10u ng=10
XND7 nd6 xnd nd7 vss sg13_hv_nmos w=20u l=10u ng=10
XND8 nd7 xnd nd8 vss sg13_hv_nmos w=20u l=10u ng=10
XND9 nd8 xnd nd9 vss sg13_hv_nmos w=20u l=10u ng=10
XND10 nd9 xnd vss vss sg13_hv_nmos w=20u l=10u ng=10
XNU1 sna xnd nu1 vss sg13_hv_nmos w=2u l=10u ng=1
XNU2 nu1 xnd nu2 vss sg13_hv_nmos w=2u l=10u ng=1
XNU3 nu2 xnd nu3 vss sg13_hv_nmos w=2u l=10u ng=1
XNU4 nu3 xnd nu4 vss sg13_hv_nmos w=2u l=10u ng=1
XNU5 nu4 xnd nu5 vss sg13_hv_nmos w=2u l=10u ng=1
XNU6 nu5 xnd nu6 vss sg13_hv_nmos w=2u l=10u ng=1
XNU7 nu6 xnd nu7 vss sg13_hv_nmos w=2u l=10u ng=1
XNU8 nu7 xnd nu8 vss sg13_hv_nmos w=2u l=10u ng=1
XNU9 nu8 xnd nu9 vss sg13_hv_nmos w=2u l=10u ng=1
XNU10 nu9 xnd vss vss sg13_hv_nmos w=2u l=10u ng=1
XNK1 snb xnd nk1 vss sg13_hv_nmos w=60u l=10u ng=30
XNK2 nk1 xnd nk2 vss sg13_hv_nmos w=60u l=10u ng=30
XNK3 nk2 xnd nk3 vss sg13_hv_nmos w=60u l=10u ng=30
XNK4 nk3 xnd nk4 vss sg13_hv_nmos w=60u l=10u ng=30
XNK5 nk4 xnd nk5 vss sg13_hv_nmos w=60u l=10u ng=30
XNK6 nk5 xnd nk6 vss sg13_hv_nmos w=60u l=10u ng=30
XNK7 nk6 xnd nk7 vss sg13_hv_nmos w=60u l=10u ng=30
XNK8 nk7 xnd nk8 vss sg13_hv_nmos w=60u l=10u ng=30
XNK9 nk8 xnd nk9 vss sg13_hv_nmos w=60u l=10u ng=30
XNK10 nk9 xnd vss vss sg13_hv_nmos w=60u l=10u ng=30

* P copies: MP's finger (9.722u x 0.5u), gate and drain on cm, source driven by the mirror, body
* wellr, as MP has gate and drain on pip, source on xp and body wellp. 144 fingers a copy, in 12
* segments of 12 (even, so cm gets the inner diffusions, as pip does in MP); the two copies'
* segments interleave in one common-centroid array with dummies at its ends. Each segment is an
* instance of its own, as drawn: the kit draws L mismatch (3 nm) once an instance, whatever its
* width, and at L 0.5u that moves Vgs enough to be the pair's largest term with one instance a
* copy.
XPA1 cm cm spa wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPA2 cm cm spa wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPA3 cm cm spa wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPA4 cm cm spa wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPA5 cm cm spa wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPA6 cm cm spa wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPA7 cm cm spa wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPA8 cm cm spa wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPA9 cm cm spa wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPA10 cm cm spa wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPA11 cm cm spa wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPA12 cm cm spa wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPB1 cm cm spb wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPB2 cm cm spb wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPB3 cm cm spb wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPB4 cm cm spb wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPB5 cm cm spb wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPB6 cm cm spb wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPB7 cm cm spb wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPB8 cm cm spb wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPB9 cm cm spb wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPB10 cm cm spb wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPB11 cm cm spb wellr sg13_hv_pmos w=116.664u l=0.5u ng=12
XPB12 cm cm spb wellr sg13_hv_pmos w=116.664u l=0.5u ng=12

* N copies: MN itself (210u, 22 fingers of 9.545u x 0.5u), twenty a copy, gate and drain on cm,
* source driven by the sink, body bodyr; segments interleaved as for P. MN's Vgs moves more with
* L than MP's and its Vt mismatch is larger: hence the larger copy and the finer segmentation.
XNA1 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA2 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA3 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA4 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA5 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA6 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA7 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA8 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA9 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA10 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA11 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA12 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA13 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA14 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA15 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA16 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA17 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA18 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA19 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNA20 cm cm sna bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB1 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB2 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB3 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB4 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB5 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB6 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB7 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB8 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB9 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB10 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB11 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB12 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB13 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB14 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB15 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB16 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB17 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB18 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB19 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22
XNB20 cm cm snb bodyr sg13_hv_nmos w=210u l=0.5u ng=22

* Buffers: PMOS source followers, each in an n-well of its own on its output (body = source, no
* body effect, so every buffer has the same level shift whatever its input). The offset between
* two buffers, constant in volts, is in dV_s as the pair's is: 400u/5u (2000 um^2) keeps it to
* about the copies' own share, and W/L 80 keeps them in weak inversion (least shift per current
* error, lowest Vsg for refpk's headroom at ss 3.0 V). Each follower's current, ~0.26 uA, from
* three 10u/10u in series on xpd (IC ~10, 300 um^2): their current mismatch, ~0.3 %, moves a
* follower by n VT times that.
XFA vss spa refp refp sg13_hv_pmos w=400u l=5u ng=40
XFB vss spb refpk refpk sg13_hv_pmos w=400u l=5u ng=40
XFC vss sna refn refn sg13_hv_pmos w=400u l=5u ng=40
XFD vss snb refnk refnk sg13_hv_pmos w=400u l=5u ng=40
XFE vss cm refc refc sg13_hv_pmos w=400u l=5u ng=40
XSA1 sa1 xpd vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XSA2 sa2 xpd sa1 vdd sg13_hv_pmos w=10u l=10u ng=1
XSA3 refp xpd sa2 vdd sg13_hv_pmos w=10u l=10u ng=1
XSB1 sb1 xpd vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XSB2 sb2 xpd sb1 vdd sg13_hv_pmos w=10u l=10u ng=1
XSB3 refpk xpd sb2 vdd sg13_hv_pmos w=10u l=10u ng=1
XSC1 sc1 xpd vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XSC2 sc2 xpd sc1 vdd sg13_hv_pmos w=10u l=10u ng=1
XSC3 refn xpd sc2 vdd sg13_hv_pmos w=10u l=10u ng=1
XSD1 sd1 xpd vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XSD2 sd2 xpd sd1 vdd sg13_hv_pmos w=10u l=10u ng=1
XSD3 refnk xpd sd2 vdd sg13_hv_pmos w=10u l=10u ng=1
XSE1 se1 xpd vdd vdd sg13_hv_pmos w=10u l=10u ng=1
XSE2 se2 xpd se1 vdd sg13_hv_pmos w=10u l=10u ng=1
XSE3 refc xpd se2 vdd sg13_hv_pmos w=10u l=10u ng=1
.ends logref
