# logel extracted: the replica leaks 2.7 times too much

Seen in `signoff run signoff/logel.toml` (extracted, benches/logel_leak.sp): the net junction
current into pip at I = 0 read -467 / -251 / -1689 fA at tt / ss / ff against -54 / -38 / -35 fA
on the schematic (the replica at 9.72u fingers, before it was trimmed to 9.84u); after the trim,
-9 fA at ff on the schematic and -1632 fA extracted. DRC and LVS pass.

Cause, found by putting the schematic's devices back into the extracted netlist one group at a
time: the extraction writes each finger as a device of its own, and it gives the whole area and
perimeter of a diffusion net to one device on that net and as = ps = 0 to the rest. The replica's
30 fingers all have both diffusions on bodyn: 29 of them get zero, which the kit's PSP model
reads as "not given" and replaces with its own default geometry for one finger, and the one that
holds the net's area leaks for all of them too. MP written finger by finger moves the net by
+228 fA at tt and +47 fA at ff for the same reason. With the schematic's MN, MP and replica put
back, the extracted netlist gives the schematic's figures, so the drawing and its wiring agree.

Not fixed: the attribution is in the sign-off's extraction, which the project neither changes
nor works round (signoff/pending, tool:). The macro's rows simulate logel's schematic with its
junction areas as the kit computes them from w and ng; the drawn replica wells' size is used in
netlist/junctions.sp. The smallest own check that stands in: benches/logel_leak.sp on the
schematic at tt, ss and ff (`signoff sim signoff/logel.toml logel_leak --schematic`), recorded in
the README.

On the one-offset circuit (logel's wells from one offset, 9cabc60 on), `signoff run
signoff/logel.toml` reads -418 / -707 / -1831 fA at tt / ss / ff extracted, against -50.3 / -33.8 /
-47.5 fA on the schematic (the clean-clone runs of 51ad6f8 and later). What the extraction does,
and nothing more, is the pending list's tool row: 29 of the replica's 30 fingers get as = ps = 0,
and the kit's sg13_hv_pmos wrapper, seeing as <= 1e-50, then replaces as, ad, ps and pd of each
by its default geometry from w and ng (2.7 times the replica's drawn area, 3.0 times its
perimeter), dropping the extracted ad and pd. The design review of the corners and the drawn
core (R15) found that this explains ~90 % of the excess at ff but ~13 % at tt: with the replica's
drawn areas given back, the extracted cell read -373 / -110 / -429 fA, its ss point from a
transient-fallback operating point, and the same netlist read -48 or -262 fA at tt with or
without 0 V meters on MP's terminals. Those figures were not run again here; the design's share
stands in the pending list as a row of its own (logel_drawn_leak), and its fix (the replica sized
on the drawn junctions, on a checked operating point) is later work.
