# Element leakage at 70 C: 15 pA into pip at ff

Seen in benches/logel.sp (schematic, ff 70 C 3.6 V): with xp = pip and I = 0, 14.9 pA flowed
from the element into pip (80 fA at tt, -23 fA at ss), so the +-10 pA points decoded ~100 % off
and the conformity (1000 %, a failing figure) and protocol (88.8 %) rows failed at ff alone.

Cause: MP's drain (p+ on pip in the n-well wellp, reversed by Vw ~ 0.72 V) leaks into pip. An
operating-point run of MP alone (ngspice 45, the kit's PSP model, ff 70 C) gives 15.06 pA, 97 %
of it the gate-edge component of the junction (ijdgat), so it scales with MP's width; MN's drain
takes 0.20 pA out of pip. Every diffusion on pip counts, however many devices stand between.

## Budget
The two-point fit (100 pA and 10 nA) absorbs part of a constant leakage IL: the decoded error is
IL/I, which the fit sets to zero at 10 nA and absorbs at 100 pA (IL/100 pA), so that at 10 pA,
one decade below the lower fit point, the residual is IL/10 pA - 1.5 IL/100 pA = 0.85 IL/10 pA.
The conformity budget keeps 1.7 % for it at the 10 pA end: IL under 0.2 pA, net, at every
corner. The same IL costs 0.2 % at 100 pA and nothing at 100 nA.

## Attempts
1. Replica junction, cancelling (netlist/logel.sp, MRa and MRb; the kind the architecture names
   first). Two sg13_hv_pmos of MP's finger (9.72u/0.5u, 15 fingers each) in n-wells of their
   own on pip, over nBuLay, one on each side of MP; drains and sources on bodyn, gate on pip.
   Their diffusions sit Vb below their well as MP's drain sits Vw below wellp, so they leak as
   MP's drain does, but out of pip. The replica wells' junction to the substrate leaks out of
   pip too: it is the kit's ddnwpsub at the drawn well size (netlist/junctions.sp, beside the
   cell, since the extraction finds no such device). 30 fingers, not MP's 36 drain diffusions,
   null the net at 70 C. Components at ff, operating point, schematic (scratch decks, each part
   alone with xp = pip): MP's drain +15.06 pA, MN's drain -0.20 pA, the replica at 36 fingers
   -15.31 pA (MR/MP 1.003 at tt, 1.010 at ss, 1.017 at ff: Vb - Vw is 14 mV at ff), the wells'
   junction -2.1 pA; with 2 x 15 fingers the net is -28 fA at ff. signoff sim of
   benches/logel.sp (schematic), net junction current into pip at I = 0 / +10 pA / -10 pA:
   tt -54 / -72 / -72 fA, ss -38 / -38 / -38 fA, ff -34 / -34 / -34 fA; Vb - Vw -2.1, -13.2,
   +13.6 mV. The residual at 10 pA of the cell current (leakage included) is under 0.9 % at
   every corner. Whole macro: conformity at ff 1.45 % (was 1000 %), see the README for the run.
   Met in simulation; no second attempt was needed.

Not simulated, estimated: junction leakage has no mismatch in the kit's models. Two interleaved
arrays of one finger, one implant and one well depth should match to a few percent, but the
gate-edge generation current follows defects, so a spread of +-5 % of 15 pA (+-0.75 pA at 70 C,
about +-6 % at 10 pA after the fit) is a fair guess for silicon; at 27 C it is 110 times
smaller. Its temperature law is the gate-edge junction's on both sides, so the null holds from
0 to 70 C in the model, but the wells' substrate junction (2.1 pA at ff) follows another law,
which the crossings run checks (doc/crossings.md, where it was run).
