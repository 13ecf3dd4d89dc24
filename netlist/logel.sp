* logel: Gralp log feedback element: anti-parallel subthreshold MN and MP, Cf, well followers.
* xp - pip is a signed logarithm of the cell current; a replica junction cancels MP's drain leakage.
.subckt logel pip xp bodyn wellp vdd vss
* pip: pipette node; xp: OTA output, xp = pip + Vlog; bodyn = pip - Vb (MN's isolated p-well on
* nBuLay); wellp = pip + Vw (MP's n-well). The bias block sinks 0.5 uA from bodyn and sources
* 0.5 uA into wellp. Each element has gate and drain on pip and its body a fixed offset from pip,
* so it is driven from its source alone and the law depends on xp - pip only.

* MN: W/L 420 puts 100 nA at inversion coefficient < 1e-3 at ss (DR10); L 0.5u, as 0.45u bends
* the 10 pA end at 70 C. 22 fingers, even, so pip gets the inner, smaller diffusions.
XMN pip pip xp bodyn sg13_hv_nmos w=210u l=0.5u ng=22

* MP: W/L 1400 for IC < 1e-3 at 100 nA at ss; L 0.5u as for MN. 72 fingers of 9.72u, even, as
* for MN. Its drain's gate-edge junction on pip sets the leakage that MRa, MRb cancel.
XMP pip pip xp wellp sg13_hv_pmos w=700u l=0.5u ng=72

* Cf: 1 pF fixed by the specification (25.77u square). Top plate (PLUS) on pip, so that the
* bottom plate's capacitance to the substrate loads the OTA output, not pip.
XCF pip xp cap_cmim w=25.77u l=25.77u

* FN: bodyn = pip - Vb; in MN's well with body = source, so no body effect. L 10u (the model's
* longest) against DIBL; W 2u sets Vb above the largest |Vlog| and keeps bodyn >= 0.5 V at ss.
* Drain on vdd, so that FN and FP do not share one 0.5 uA between the wells.
XFN vdd pip bodyn bodyn sg13_hv_nmos w=2u l=10u ng=1

* FP: wellp = pip + Vw; in MP's well, body = source. L 10u against DIBL; W 12u sets Vw near Vb
* (the replica's bias tracks MP's drain bias through Vb = Vw) and wellp <= 2.5 V at ss.
XFP vss pip wellp wellp sg13_hv_pmos w=12u l=10u ng=1

* MRa, MRb: replica of MP's drain junction, in n-wells of their own on pip over nBuLay: MP's
* finger, 1.2 % wider (trims the null at 70 C), with both diffusions on bodyn, Vb below the well
* as MP's drain sits Vw below wellp, so it leaks as MP's drain does, but out of pip. 2 x 15
* fingers, not MP's 36 drain diffusions: the replica nulls the net of MP's drain (in), MN's drain
* and the wells' substrate junction (out). Gate on pip: off by Vb, and not a shorted dummy, so
* LVS holds it. One half on each side of MP: one centroid.
XMRa bodyn pip bodyn pip sg13_hv_pmos w=147.6u l=0.5u ng=15
XMRb bodyn pip bodyn pip sg13_hv_pmos w=147.6u l=0.5u ng=15
* The replica wells' junction to the substrate, out of pip, is not a device that the extraction
* finds: it stands beside logel in netlist/junctions.sp.

.ends logel
