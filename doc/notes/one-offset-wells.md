# One offset for logel's wells (design review R3a)

Seen in benches/logel.sp (schematic): the replica MRa, MRb is reversed by Vb = pip - bodyn, MP's
drain by Vw = wellp - pip, and the two came from different devices: Vb from an NMOS follower
(FN), Vw from a PMOS follower (FP), sized to agree. Vb - Vw was -2.1 / -13.2 / +13.6 mV at
tt / ss / ff, and the replica's finger had been made 1.2 % wider to null the net at ff with
that +13.6 mV in it. Near 0.8 V the junction's leakage rises ~1.0 per volt, relative, so a
100 mV difference moves the 15 pA of MP's drain at 70 C by 1.4 pA (+11.7 % at +10 pA).

Cause: an NMOS's Vgs and a PMOS's Vsg move apart over the process corners; no sizing holds
them together, so the replica's null rested on a trim made at one corner.

## Fix: both wells from one Vsg

    wellp = pip + Vsg(FP)                  FP: gate pip, source wellp (MP's well)
    pipc  = wellp - Vsg(DA) = pip          DA: diode, source wellp, in MP's well
    bodyn = pipc  - Vsg(DB) = pip - Vsg    DB: diode, source pipc, n-well of its own on pipc
    I(DA, DB) = I(FP)                      MQ (FP's drain, diode), MS (bodyn's sink) copy it

FP, DA and DB are one PMOS (16u/10u) at one current, each with its body on its source, so
Vb = Vw up to their match. The split of wellp's 1 uA between FP and the stack is set in the cell
by MQ, MS (each two 5u/10u NMOS in series), not in the bias block (attempt 1 shows why). No
current is taken from pip (FP's gate only). FN and bodyn's sink are gone; the bias block's wellp
source is 1 uA (4u/8u); the supply current is unchanged (114.03 uA at tt, was 114.0), since
FN's 0.5 uA from vdd no longer flows. Start-up: the stack conducts only while FP does (MS copies
FP's current), and FP conducts as soon as wellp is Vth above pip; with FP off, wellp charges from
its source. Power-up reaches the operating point (startup row at ss: 57.4 us, ring 1e-4 mV;
a scratch power-up of the bias block and logel alone at ss settles by the end of the ramp).

## Attempts

1. The stack's current from a sink in the bias block (bodyn's sink 0.5 uA, wellp's source
   1 uA, FP getting the difference), FP, DA, DB 12u/10u. Scratch deck of the bias block and
   logel, pip held at 1.5 V (schematic, operating point): Vb - Vw +13.2 / +9.8 / +18.1 mV at
   tt / ss / ff. The PMOS source gave 0.97 uA and the NMOS sink 0.50 uA (references at L 4u,
   outputs at L 16u), so FP got 0.47 uA against the stack's 0.50 uA: the difference of two
   mirrors of two kinds came back as a difference of offsets. The bench's ideal 1 uA and
   0.5 uA stand-ins read 0.6 mV and hid it.
2. The split in the cell, MQ, MS one 4u/8u each. Same deck: Vb - Vw +0.24 / -0.40 / +1.02 mV;
   bodyn's tracking -0.30 / -0.32 / -0.27 % (budget 0.5 %), from MS's output conductance: its
   Vds is bodyn, which follows pip. With an ideal copy in MS's place it was +0.01 %.
3. MQ, MS each two 5u/10u in series: tracking -0.13 % at tt (same deck). Kept.
4. The replica at MP's 9.72u finger, with Vb = Vw, left +334 fA into pip at ff (bench). Width
   swept at 2 x 15 fingers (scratch deck, schematic, the wells' substrate junction scaled with
   the drawn well): 9.72 / 9.84 / 9.90 / 9.96 / 10.02u gave +346 / +179 / +96 / +13 / -70 fA at
   ff, -51 .. -54 fA at tt and -33 fA at ss whatever the width (there the residual is MN's
   drain and the wells' junction). 9.96u kept: it covers the 6 drain diffusions that 30 fingers
   lack against MP's 36, less MN's drain and the wells' junction; no term in it is for a
   Vb - Vw difference. The drawn replica wells are 16.90u x 13.76u of nBuLay.
5. Conformity at ff (signoff sim, schematic) with FP, DA, DB at 12u/10u: 1.54 % (was 0.64 %),
   its worst at +-10 pA, -1.2 / +1.4 %, the sign of a leakage. The offset's size moves the 10 pA
   end at 70 C (element and net leakage both): FP, DA, DB at 10u / 12u / 16u gave conformity
   2.20 / 1.54 / 0.53 % at ff (copies of the project, signoff sim), bench leakage at ff +61 /
   +18 / -46 fA. 16u kept: Vb = Vw 0.79 / 0.86 / 0.69 V, still 0.30 / 0.28 / 0.33 V above
   |Vlog| at 100 nA, bodyn and wellp further from the rails at ss.
6. Wellp's source at 8u/16u stopped the supply bench's power-up at tt, iin = 0 ("timestep too
   small", node ibias, 21.9 us, while pip comes down from near vdd); the ramp ran with a finer
   step or with 45 fF more on ibias, and the old cell's supply run passed. 4u/8u (the same
   current) runs: 114.03 uA. Not understood further than that; the supply row stands on it.

## Figures (final)

`signoff sim signoff/gralp.toml logel --corner tt,ss,ff -j 3 --out build/logel` (schematic,
wellp fed by an ideal 1 uA with 1 GOhm):

| corner | vb_v | vw_v | vbw_mv | leak_fa (0 / +10 pA / -10 pA) | track_n_pct | track_p_pct | bodyn_min_v | wellp_max_v |
|---|---|---|---|---|---|---|---|---|
| tt | 0.7863 | 0.7861 | +0.16 | -47.5 / -47.5 / -47.5 | -0.12 | -0.06 | 0.614 | 2.386 |
| ss | 0.8647 | 0.8648 | -0.10 | -28.7 / -28.7 / -28.7 | -0.14 | -0.07 | 0.535 | 2.465 |
| ff | 0.6895 | 0.6890 | +0.49 | -46.1 / -46.2 / -46.0 | -0.11 | -0.06 | 0.711 | 2.289 |

Before, the same bench: vbw_mv -2.1 / -13.2 / +13.6, leak_fa -50 / -35 / -9, track_n_pct
-0.17 / -0.13 / -0.24, track_p_pct -0.03 each. With the bias block's own source (scratch deck,
schematic): Vb - Vw +0.17 / -0.10 / +0.49 mV, -0.31 .. +0.65 mV over pip 1.4 - 1.6 V;
tracking -0.11 / -0.10 / -0.10 % (bodyn), -0.08 / -0.10 / -0.07 % (wellp).

Macro, `signoff sim signoff/gralp.toml conformity --corner C --out build/conf-C` (schematic
with ota_pair extracted): conformity 1.08 / 1.19 / 0.53 % at tt / ss / ff (was 1.08 / 1.21 /
0.64). `signoff sim signoff/logel.toml logel_leak --schematic --corner tt,ss,ff`: -50.3 / -33.8
/ -47.5 fA. `signoff run signoff/logel.toml`: DRC and LVS pass; the extracted leak reads -418 /
-707 / -1831 fA, the extraction's attribution (doc/notes/logel-extraction-junction-areas.md):
one replica finger gets as = 124 pm^2, bodyn's whole diffusion area, which now holds DB's and
MS's drains too.

## Open

gralp/modelbench.py's element run feeds the wells as the old cell wanted (0.5 uA into wellp,
0.5 uA out of bodyn). The new cell takes 1 uA into wellp and nothing from bodyn; with the old
stand-in, MS and the stand-in's sink leave FP almost no current, so the element run no longer
stands for the macro's element and the model row reads 108.5 mV at tt. Its line wants
"Iwp vdd wellp 1u", "Rwp vdd wellp 1G" and no Ibn, Rbn, as benches/logel.sp and
benches/logel_leak.sp now have: in a copy with that line, the model row reads 0.29 / 0.47 /
0.49 mV at tt / ss / ff (was 0.59 / 0.90 / 0.92).
