* ota_pair: the OTA's input pair, two sg13_hv_pmos sharing one n-well tied to their sources.
* Leaf cell, to be drawn common-centroid with dummies.
*   da, db  drains (da: gate ga's side)    ga, gb  gates    s  common source and n-well
.subckt ota_pair da db ga gb s
* W/L 600u/0.5u, 30 fingers of 20u: at 40 uA a side the pair sits in moderate inversion,
* gm/Id ~ 21/V at tt and ~ 19/V at ff 70 C, so gm ~ 0.84 mS (tt) and >= 0.7 mS (ff) a side:
* that halves the I/gm and finite-gain terms of the pipette error at 100 nA. L at 0.5u, not
* minimum, for matching and output resistance; area 300 um^2 a side keeps the pair's offset
* sigma near 0.5 mV. Two instances, so each draws its own mismatch.
XMA da ga s s sg13_hv_pmos w=600u l=0.5u ng=30
XMB db gb s s sg13_hv_pmos w=600u l=0.5u ng=30
.ends ota_pair
