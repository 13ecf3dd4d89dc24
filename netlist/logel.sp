* logel: Gralp log feedback element: anti-parallel subthreshold MN and MP, Cf, well biases.
* xp - pip is a signed logarithm of the cell current; a replica junction cancels MP's drain leakage.
.subckt logel pip xp bodyn wellp vdd vss
* pip: pipette node; xp: OTA output, xp = pip + Vlog; wellp = pip + Vw (MP's n-well), bodyn =
* pip - Vb (MN's isolated p-well on nBuLay), with Vb = Vw: one offset, the source-gate voltage of
* one PMOS at one current density. The bias block sources 1 uA into wellp, which FP and the well
* stack share 1 : 1 through MQ, MS; bodyn takes no current from outside. Each element has gate
* and drain on pip and its body a fixed offset from pip, so it is driven from its source alone
* and the law depends on xp - pip only.

* MN: W/L 420 puts 100 nA at inversion coefficient < 1e-3 at ss (DR10); L 0.5u, as 0.45u bends
* the 10 pA end at 70 C. 22 fingers, even, so pip gets the inner, smaller diffusions.
XMN pip pip xp bodyn sg13_hv_nmos w=210u l=0.5u ng=22

* MP: W/L 1400 for IC < 1e-3 at 100 nA at ss; L 0.5u as for MN. 72 fingers of 9.72u, even, as
* for MN. Its drain's gate-edge junction on pip sets the leakage that MRa, MRb cancel.
XMP pip pip xp wellp sg13_hv_pmos w=700u l=0.5u ng=72

* Cf: 1 pF fixed by the specification (25.77u square). Top plate (PLUS) on pip, so that the
* bottom plate's capacitance to the substrate loads the OTA output, not pip.
XCF pip xp cap_cmim w=25.77u l=25.77u

* FP: wellp = pip + Vw, Vw = FP's Vsg at 0.5 uA; in MP's well, body = source. L 10u (the model's
* longest) against DIBL; W 16u keeps Vw well above the largest |Vlog| (ss, 100 nA) and wellp
* under 2.5 V at ss, and the offsets low, with which the 10 pA end conforms best at 70 C. Its
* drain current goes to vss through MQ, which MS copies for the stack.
XFP q pip wellp wellp sg13_hv_pmos w=16u l=10u ng=1

* DA, DB: bodyn = wellp - 2 Vsg = pip - Vw, so Vb = Vw (R3a): two diodes of FP's size at FP's
* current, each with body = source: DA in MP's well (its source is wellp), DB in an n-well of its
* own on pipc, a copy of pip that takes no current from pip. Vb - Vw rests on these three PMOS
* matching and on MQ, MS, not on an NMOS and a PMOS follower sized to agree.
XDA pipc pipc wellp wellp sg13_hv_pmos w=16u l=10u ng=1
XDB bodyn bodyn pipc pipc sg13_hv_pmos w=16u l=10u ng=1

* MQ, MS: the stack's current is FP's, copied 1 : 1, so the split of wellp's 1 uA is set here and
* not by two mirrors of two kinds in the bias block. Each two 5u/10u in series (L 10u is the
* model's longest): moderate inversion at 0.5 uA, Vdsat ~0.15 V below bodyn's 0.5 V at ss, and
* half the output conductance of one, since MS's Vds is bodyn, which follows pip, and its
* conductance moves the split, and with it Vw, over the clamp range.
XMQ q q q2 vss sg13_hv_nmos w=5u l=10u ng=1
XMQ2 q2 q vss vss sg13_hv_nmos w=5u l=10u ng=1
XMS bodyn q s2 vss sg13_hv_nmos w=5u l=10u ng=1
XMS2 s2 q vss vss sg13_hv_nmos w=5u l=10u ng=1

* MRa, MRb: replica of MP's drain junction, in n-wells of their own on pip over nBuLay: MP's
* finger (2.5 % wider), with both diffusions on bodyn, Vb below the well as MP's drain sits Vw
* below wellp (Vb = Vw), so it leaks as MP's drain does, but out of pip. 2 x 15 fingers, not MP's
* 36 drain diffusions, and the width: sized for the net of MP's drain (in), MN's drain and the
* wells' substrate junction (out), which is largest at 70 C; no term for a Vb - Vw difference.
* Gate on pip: off by Vb, and not a shorted dummy, so LVS holds it. One half on each side of
* MP: one centroid.
XMRa bodyn pip bodyn pip sg13_hv_pmos w=149.4u l=0.5u ng=15
XMRb bodyn pip bodyn pip sg13_hv_pmos w=149.4u l=0.5u ng=15
* The replica wells' junction to the substrate, out of pip, is not a device that the extraction
* finds: it stands beside logel in netlist/junctions.sp.

.ends logel
