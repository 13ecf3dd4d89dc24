# Element leakage at 70 C: 15 pA into pip at ff

Seen in benches/logel.sp (schematic, ff 70 C 3.6 V): with xp = pip and I = 0, 14.9 pA flows
from the element into pip (80 fA at tt, -23 fA at ss). At ff the log law is gone below about
100 pA: the dead zone at +-10 pA is 0.05 V wide and the 10 pA residual of the cell current is
about +-100%. The plan budgeted 0.5% of 10 pA (50 fA) for leakage at 70 C.

Cause: MP's drain junction (p+ on pip in the n-well wellp, reversed by Vw ~ 0.8 V) leaks about
22 fA per um of width at 70 C in the kit's model, 110x its 27 C value; MP is 700 um wide for its
inversion coefficient (DR10), and its leakage does not fall much with the reverse bias.

Not fixed in this step (the corners close in the next one). A candidate tried only in a scratch
run: a replica p+ junction of MP's width on an n-well at pip, reversed by Vb, pulling the same
leakage out of pip (leak -61 / -30 / -459 fA at tt / ss / ff). It adds an n-well on pip whose
own leakage and capacitance to the substrate the kit's models do not hold, and it rests on Vb
matching Vw; it needs its own review before it goes in. The conformity row at ff stays on the
pending list with its figure.
