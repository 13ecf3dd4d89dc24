* ota_pair: the OTA's input pair, two sg13_hv_pmos sharing one n-well tied to their sources.
* Leaf cell, drawn common-centroid with dummies (layout/ota_pair.py).
.subckt ota_pair da db ga gb s
*   da, db  drains (da: gate ga's side)    ga, gb  gates    s  common source and n-well
* W/L 600u/0.5u: moderate inversion at 40 uA a side, gm ~ 0.8 mS, which keeps the I/gm and
* finite-gain terms of the pipette error small at 100 nA. L 0.5u, not minimum, for matching and
* output resistance; 300 um^2 a side for the offset's sigma. 60 fingers of 10u, as drawn (30
* two-finger units a side, common centroid). Two instances, so each draws its own mismatch.
XMA da ga s s sg13_hv_pmos w=600u l=0.5u ng=60
XMB db gb s s sg13_hv_pmos w=600u l=0.5u ng=60
.ends ota_pair
