Gralp design review
===================

This table was first written on 2026-12-20 (commit 65cc9b0), after the first cut of the circuit
(d5cdd86), not before design work. Its rows are the cases of the project's design review ("Gralp
design review": DR1-DR10 on the plan, R1-R2 on a second reading of the plan and the
specification, R3-R8 on the first landing, R9-R18 on the corners and the drawn core, R19 on the
results' stated source), and RV1-RV2 from one review of logel's one-offset wells (R3a's change)
made on 2026-12-21 from the specification, the plan's sections on the element and the block as
built, without the change's notes, and RV3-RV6 from one review of logref and the referenced
readout made the same way on 2026-12-21 from the specification and the plan's section "Reading
over temperature". Each row is a failing case, its severity, the fix or the reason for none, and
the test or run that covers it. "Covers" names the file or run; what each run gave is in the
README's table of results and in doc/notes/.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 30 24

   * - id
     - failing case
     - sev
     - fix, or the reason for none
     - test or run that covers it
   * - DR1
     - The clamp loop feeds back xp alone (Adm/2) and the sense resistors load each output:
       Adm <= 0.45 mS x 7 MOhm = 70 dB; the pipette split summed to 1.35-1.48 mV.
     - high
     - Sense resistors 12 MOhm of rppd a side (netlist/cmfb.sp); input pair raised to
       gm ~ 0.84 mS a side (600u/0.5u at 40 uA, 80 uA tail; netlist/ota_pair.sp, ota.sp);
       split rewritten for the cell models, the +-100 nA error counted (R1).
     - benches/ota_ac.sp (adm_db, axp_db with the real cmfb load, every corner; make review);
       offset bench (gralp/offset.py: trimmed_mv, e100n_mv)
   * - DR2
     - A follower whose body sits on a rail has gain ~1/n: Vw moves 25 mV over +100 mV of
       Vclamp, Is ~1 %/mV: +26 % conformity error, -15 % in the protocol.
     - high
     - Each well held from pip by devices in that well, body on source, L = 10 um: FP in
       wellp's n-well; since R3a, bodyn hangs from wellp by the diodes DA, DB (FN is gone;
       netlist/logel.sp).
     - benches/logel.sp (track_n_pct, track_p_pct, shift_pct_* at +-10 pA and +-10 nA; make
       review);
       benches/conformity.sp (err_vclamp_m100_pct, _0_, _p100_); planted fault
       tests/faults/fp_well_on_vdd.patch
   * - DR3
     - The 1 GOhm returned to the bath draws 100 pA at Vclamp +100 mV: a -10 pA point reads
       +90 pA, or the small points are never tested.
     - high
     - The 1 GOhm returns to vcmd; the true current is the 0 V source in the pip wire; the
       tester's source is corrected for what the 1 GOhm takes; a point off its target by > 1 %
       prints a failing figure.
     - benches/conformity.sp with gralp/conformity.py (target_dev_pct);
       tests/test_conformity.py (known answers in both signs, target miss)
   * - DR4
     - A Tian probe at the outp pin also cuts the CM loop: a loop with a true 30 deg margin
       reads 55-60 deg.
     - high
     - Probe between the xp net and logel's xp pin (gralp_core brings both out); cmfb_pm breaks
       the correction wire with the clamp loop closed.
     - benches/loop.sp (rows pm_10p, pm_100n, cmfb_pm); benches/loop_known.sp (an ideal loop
       whose margin, 39.83 deg, is a closed form of its elements, given in the deck's
       comments; read within 0.005 deg), run by make review,
       not by the rows; both placements run once (README, "Loop probe")
   * - DR5
     - Crossover ~0.55-0.75 MHz into ~6 pF sits on the element's zero at 100 nA: PM 45-54 deg.
     - med
     - Riso ~100 kOhm of rppd between each OTA output and its pin (netlist/gralp.sp); Cf stays
       1 pF as the specification fixes it.
     - benches/loop.sp (fc_10p_hz, fc_100n_hz beside the margins); benches/settle.sp
   * - DR6
     - The offset at Vclamp 0 on cell model 1 sits in the dead zone: e is compressed, the
       untrimmed sigma reads low, the null relaxes over seconds and a search stalls.
     - med
     - The search runs on the sign of (e(+100 mV) + e(-100 mV))/2 on cell model 1
       (gralp/trim.py); untrimmed figure measured the same way.
     - offset bench (untrimmed_mv and untrimmed0_mv over the 30 samples); tests/test_search.py.
       The transient trim with the tester's wait per code: make transient-trim (R7)
   * - DR7
     - Protocol hold 1 shorter than 4 tau; the cell starts from 0 V, so hold 1 never reaches
       -0.56 nA and the first step does not reverse the current.
     - med
     - 12 ms holds, the cell starts at its -70 mV state while the supply ramps, samples at
       1, 2, 4 tau from the cell's values; failing figure on a sample outside its hold or a
       hold-1 current off by > 5 %.
     - benches/protocol.sp with gralp/protocol.py (hold1_na, step1_na); tests/test_protocol.py
   * - DR8
     - I/gm in e_pip and dcm = (I/2)/Gcm are proportional to I, so the fit cannot absorb them.
     - med
     - Both in the conformity split; Gcm >= 0.4 mS (CMFB pair 100u/1u, sinks 46u/4u).
     - benches/conformity.sp (residual per point); benches/ota_ac.sp (gcm_ms)
   * - DR9
     - CMFB and sense-resistor noise on xn enters the reading (~0.3 pA at 100 pA).
     - low
     - In the noise split (total ~0.65 pA).
     - gralp/noise.py (.noise holds every device; from a checked state, over 1 Hz - 5 kHz)
   * - DR10
     - A two-point fit at 100 pA and 10 nA leaves ~0.53 sqrt(IC) at 100 nA: IC 0.02 gives 7.8 %.
     - high
     - IC <= 1e-3 at 100 nA: MN 210u/0.5u (W/L 420), MP 700u/0.5u (W/L 1400); the first
       estimates (340, 830) measured IC 1.07e-3 and 1.50e-3 at ss.
     - benches/logel.sp (ic_n, ic_p); benches/conformity.sp at every corner
   * - R1
     - The offset row used only the cell models (<= 0.8 nA); at +-100 nA the plan's own budget
       reaches 1.10 mV while the row would read ~0.8 mV.
     - med
     - The row's figure trimmed_mv now holds the +-100 nA points too (gralp/offset.py), and the
       pair's gm was raised to ~0.84 mS with the spare supply current (DR1).
     - offset bench (trimmed_mv, cells_mv, e100n_mv); tests/test_worst.py
   * - R2
     - The crossing "fast and hot at low supply" (ff 70 C 3.0 V) is never simulated; a part can
       pass ff at 3.6 V and fail at 3.0 V.
     - med
     - Added to the crossings run before the corners close, for the shortest benches and the
       offset bench (Makefile target crossings).
     - make crossings (review/crossings.toml): the shortest benches and the offset bench at ff
       70 C 3.0 V, doc/crossings.md
   * - R3
     - Leakage into pip at 70 C: MP's drain (p+ on pip, reversed by Vw) leaks ~15 pA at ff, so
       +-10 pA decode ~100 % off; conformity 1000 % and protocol 88.8 % at ff.
     - high
     - A replica of MP's drain junction (MRa, MRb: MP's finger in n-wells on pip over nBuLay,
       diffusions on bodyn) cancels it; the replica wells' substrate junction is modelled beside
       the cell (netlist/junctions.sp). Budget, components and the attempt: doc/notes/
       logel-leakage-70c.md.
     - benches/logel.sp (leak_fa at I = 0, leak_p10p_fa, leak_n10p_fa, vbw_mv, every corner;
       make review); signoff/logel.toml (row leak); conformity and protocol at ff
   * - R3a
     - A replica reversed by Vb against MP's drain reversed by Vw leaks 1.4 pA more at
       Vw 0.80 V, Vb 0.90 V.
     - high
     - Fixed: both wells from one offset. FP sets wellp = pip + Vsg; two diodes of FP's size
       (DA, DB) hang bodyn from wellp, bodyn = wellp - 2 Vsg = pip - Vsg, and MQ, MS copy FP's
       current into the stack, so Vb = Vw up to PMOS matching (FN and bodyn's sink are gone; the
       bias block sources 1 uA into wellp). Vb - Vw +0.16 / -0.10 / +0.49 mV at tt / ss / ff
       (schematic); the replica re-sized for the net of all junctions on pip, with no term for a
       Vb - Vw difference. doc/notes/one-offset-wells.md.
     - benches/logel.sp (vbw_mv, leak_fa, leak_p10p_fa, leak_n10p_fa; signoff sim
       signoff/gralp.toml logel --corner tt,ss,ff); benches/logel_leak.sp (vbw_mv)
   * - R3b
     - The replica's well (pip) cannot share MP's fingers, and its junction to the substrate
       leaks out of pip.
     - med
     - Two halves in wells of their own, one each side of MP (layout/logel.py); the wells on
       nBuLay, their junction from the kit's ddnwpsub leakage diodes at the drawn size.
     - DRC and LVS of logel (signoff/logel.toml); benches/logel.sp
   * - R3c
     - MN's drain takes ~0.3 pA out of pip at ff by itself.
     - med
     - The replica is sized for the net of MP's drain, MN's drain and the wells' junction
       (30 fingers, not 36).
     - benches/logel.sp (the net current)
   * - R3d
     - With 2 % for leakage the conformity budget sums to 6.5 %.
     - low
     - Budget split: ~2.7 % at the 10 pA end, ~3.5 % at the 100 nA end.
     - benches/conformity.sp at every corner
   * - R4
     - Points that are not the circuit's own: pm_10p -180 deg at ss, offset samples at ss not
       measured, -1 pA prints 1000 %.
     - high
     - A transient from power-up at ss at -10 pA and -1 pA reaches the right state and stays
       (benches/powerup_state.sp): no second equilibrium there. The loop bench searches every
       point (xp held where its hold carries nothing) instead of a DC sweep that landed on
       false states; the tester reads again a group whose transient-op fallback failed, and
       sweeps a dead-zone point down from the MP side. The tester starts each sweep from a
       solved state of its own work folder (doc/notes/tester-seeded-operating-points.md); the
       noise bench starts its .noise from the end of a sweep from the MP side and checks the
       point (an op from rest at -100 mV at ss ended on a false state, 0.63 V off vcmd). The
       settle bench takes its final value and band from its own settled transient (two DC
       points from rest gave a false final value at ss once logel's wells changed, and the row
       read 62 us for 140; doc/notes/settle-false-final-value.md). Not mended: the conformity
       sweep still lands on a false state at +-1 pA (the stretch row, a listed miss).
     - benches/powerup_state.sp (make review); benches/loop.sp (op_bad); offset bench at ss
       (30 samples); gralp/noise.py (op_e, op_i); benches/settle.sp (drift_mv);
       tests/test_ngspice.py (failed fallback, dead-zone sweep, seeds), tests/test_noise.py
   * - R5
     - cmfb_pm is the thinnest margin, 53-56 deg against 45, on schematic wiring.
     - med
     - Printed with the drawn input pair extracted and at the crossings.
     - benches/loop.sp (cmfb_pm, every corner); make crossings
   * - R6
     - The crossings required before the corners close are not run.
     - med
     - make crossings, recorded in doc/crossings.md.
     - doc/crossings.md
   * - R7
     - DR6's transient trim with the tester's wait per code is not run.
     - med
     - The tester reads every point of the search and the fit as a transient with its wait
       (gralp/tester.py, read="transient"); run once at tt beside the DC search: the same code
       and fit. Running it found that the tester judged a point settled on e alone
       (doc/notes/tester-settle-reading.md).
     - make transient-trim (benches trim_dc, trim_transient); README, design-review runs
   * - R8
     - After a power-up ramp xn rings rail to rail at ~75-80 kHz, decaying with tau ~ 90 us;
       the supply row averages it away. A vcmd step excites it too (the protocol's steps at ff).
     - high
     - The sense network's bridged RC line made a notch (complex zeros near 75 kHz, Q ~ 19) on
       which the common-mode loop parked xn's poles: bypass caps 0.7 pF, sense cap 21 pF to
       vcmd (doc/notes/xn-ring.md). It also made the protocol row fail at ff (the ring after
       each command step).
     - benches/startup.sp, benches/cmstep.sp (the project's own rows startup_settle,
       startup_ring, cm_overshoot, cm_settle in signoff/gralp.toml); protocol at ff

   * - RV1
     - (Review of R3a's change.) The replica wells' junction to the substrate is sized on the
       nBuLay box (16.90 x 13.76 um a well, netlist/junctions.sp), where the kit's ddnwpsub takes
       the n-well's outer box (17.70 x 14.56 um as drawn): the substrate term grows from 1.935 to
       2.080 pA at ff 70 C, and the net into pip at I = 0 from -51.5 to -196.3 fA against +-200
       (2 % margin); -219.7 fA at tt 70 C and -241.3 fA at ss 70 C; over 30 samples at ff (Vb - Vw
       mismatch, 14.4 fA a mV) -228.8 .. -133.6 fA, 15 samples outside +-200.
     - high
     - Not fixed in this step: the wells to be described by their outer box as the kit does, and
       the replica sized again with margin at 70 C at every process and under mismatch, with the
       leakage null that survives junction spread (R11). signoff/pending: logel_well_junction_box.
     - The review's scratch decks (a copy of logel with each well description on its own node,
       signoff sim at ff, at tt and ss with --at temp=70, and over 30 samples at ff); not kept in
       the project; to be repeated by the R11 bench
   * - RV2
     - (Review of R3a's change.) After power-up with cell model 1 at vcmd 1.51 V (+10 pA) or
       1.6 V (+100 pA), the bath up first: xp rises with vdd and pulls pip up through MP (pip to
       2.68 V at tt, 2.27 V at ss), MN brings it back, and the loop settles with Vlog on the wrong
       side of the dead zone, which it then crosses at I / Cf: at +10 pA the reading has the wrong
       sign until 28 ms (tt) / 45 ms (ss) and is within 5 % of the current only at 67 / 102 ms;
       at +100 pA wrong until 3.5 ms. The start-up row checks outn against 2 vcmd - outp, and
       outp only at +100 nA, so it cannot see it.
     - med
     - Not fixed in this step: it is R12's power-up path (pip driven far above vcmd while the
       supply ramps); the ordered power-up and a row on pip's excursion and on outp itself at
       +10 pA and +100 pA after power-up come with R12. signoff/pending: powerup_wrong_side.
     - The review's scratch power-up decks (cell model 1, 10 us supply ramp, tt and ss, 400 us
       and 6 ms); not kept in the project; to be repeated by R12's power-up row
   * - RV3
     - (Review of logref and the readout.) The trim fitted c_s alone, so any error of dV_s (the
       scale pair's offset, a slope of the copies against the element) entered the reading whole
       at every temperature, 27 C too; the plan's budget counted it as offset x (1 - T27/T),
       about eight times less. An exact law with a 0.8 mV pair offset read +4.24 % at 10 pA and
       -4.07 % at 100 nA at 27 C; over 25 mismatch samples of the element and logref with an
       ideal clamp, 7 of 50 polarities read over 4 % at 27 C, one -5.41 % at 0 C.
     - high
     - The trim fits the scale pair's offset d_s (volts) with c_s from its two points, and the
       readout's scale is dV_s - d_s (gralp/fit.py, gralp/readout.py). In the review's scratch
       runs the same samples then read at most 1.25 % at 27, 0 and 70 C.
     - tests/test_references.py (the pair offset trimmed: exact at 27, 0 and 70 C; without d_s
       ~4 % at 10 pA); the review's scratch decks (an ideal clamp on logel and logref, 25
       samples at tt), not kept in the project
   * - RV4
     - (Review of logref and the readout.) The N scale pair's offset is over its 0.9 % of dV_n
       under mismatch: -1.10 mV (-1.21 %) worst of 30 at tt, sigma 0.41 mV; P +0.97 %; the copies
       0.30 mV sigma, the refn / refnk buffers 0.21 mV, the mirror's ratio 0.11 mV.
     - med
     - With d_s trimmed (RV3) the offset is trimmed out where it is constant in volts; what of it
       moves with temperature is not measured. Larger N copies and buffers are not made
       (signoff/pending, logref_in_macro; doc/notes/logref-scale-pair-offset.md).
     - signoff sim signoff/gralp.toml logref --corner tt,ss,ff --samples 30
   * - RV5
     - (Review of logref and the readout.) The copies' current against ibias / 100 spreads
       -2.1 .. +4.8 % under mismatch (sigma ~1.65 %, nominal +1.45 %), both polarities together,
       so from the shared path (the bias block's 2u/4u diode, XNR, XPD): ln(1.048) (T27/T - 1) is
       0.59 % of the reading at 70 C against the 0.3 % budgeted.
     - med
     - Not fixed: a larger ibias diode, or the term budgeted again (signoff/pending,
       logref_in_macro).
     - signoff sim signoff/gralp.toml logref --corner tt --samples 30 (ipa_err_pct, ina_err_pct)
   * - RV6
     - (Review of logref and the readout.) The referenced readout and the record took garbage: a
       NaN reading, a clipped 3.3 V reading (4.3e12 A), references in mV, the two polarities'
       references or record blocks swapped, K 1.0001, ln M +50, Iref 2 uA, c 7 V.
     - low
     - The record refuses designed numbers that are not the macro's and constants out of size;
       the decode refuses a reading that is no number or decodes beyond 10 uA, and references
       that are not the trim's over a die's 0-70 C or whose dV_n / dV_p moved by more than 2 %
       (gralp/record.py, gralp/readout.py).
     - tests/test_references.py (each case refused with its reason)
   * - R9, R9a-R9e
     - The reading is right only at the trim temperature (-39 to -61 % at 37 C, +41 to +90 % at
       20 C after a 27 C trim at tt); ratios trimmed as voltages return as ln M (T27/T - 1); one
       PMOS pair cannot scale the MN side; e_pip - dcm is outside the references; reference
       nodes of 26-39 MOhm; the budget did not close and the reading is one for one in ibias.
     - high
     - logref (netlist/logref.sp) in the macro with its five buffered pins (netlist/gralp.sp;
       the channel's own benches on gralp_channel, doc/notes/logref-in-the-macro.md); per
       polarity copies of the element's finger at ibias / 100 and 30 ibias / 100, designed
       ratios as numbers (gralp/references.py); the trim reads the references at its two fit
       points and fits c_s and the scale pair's offset d_s (gralp/fit.py), the record is
       gralp-trim-2 and refuses an older one (gralp/record.py), the readout decodes with the
       references read with the reading (gralp/readout.py). Rows reading_temp and
       reading_temp_tt_temps (signoff/gralp.toml). The first cut read 1.46 % at tt 27 C but 5.1 %
       at 0 C and 5.9 % at 70 C: the output common-mode error dcm drifts ~1.4 mV over 27-70 C,
       in the reading with one sign for both polarities (the review below, and the cmfb fix in
       doc/notes/reading-over-temperature.md); with the OTA's sinks in the CMFB diode's finger
       the rows read 0.5-1.2 % at tt, ss, ff and 0.9-1.2 % at tt 0, 37, 70 C (the clean-clone
       run of a17df4c), and 10 mismatch samples at ss and ff at most 1.19 % and 2.12 % (make
       reading, doc/reading.md). The scale pair's offset under mismatch stays over 0.9 %
       (signoff/pending, logref_in_macro); the model's referenced reading is not built
       (reading_temp_mismatch).
     - signoff run signoff/gralp.toml (reading_temp at tt, ss, ff; reading_temp_tt_temps at tt
       0, 37, 70 C); tests/test_references.py (known answers: c_s and d_s, Is cancelled over
       temperature, a ratio error's return ln(1 + delta) (T27/T - 1) at 70 C, each polarity its
       own references in both orders, a wrong ln M seen as its ratio, refused records and
       references); tests/test_ngspice.py (the references read at every point, the trim with
       them on the stand-in)
   * - R10
     - The trimmed reading follows ibias: ibias 10 % off reads -10.5..-11.2 % (I > 0).
     - high
     - The pin tables give ibias's tolerance (0.3 % over 0-70 C, the same current at the
       tester and in the system). The benches reading_ibias_hi and reading_ibias_lo read with
       ibias 0.3 % above and below the trim's (make reading): at tt, schematic (7072b0f), every
       reading's abs(I) moved by -0.27 .. -0.30 % (I > 0) and -0.30 .. -0.35 % (I < 0) for +0.3 %,
       and the opposite for -0.3 %: one for one, as the plan says. Worst reading error 1.13 % and
       1.80 % against 1.46 % at the trim's ibias. Again on the circuit of e7e2d8d at tt, ss and ff
       (make reading, doc/reading.md): abs(I) moved 0.24-0.39 % against ibias's 0.3 %.
     - signoff sim signoff/gralp.toml reading_ibias_hi reading_ibias_lo --corner tt (make
       reading runs them at tt, ss and ff)
   * - R11, R12, R14, R16, R18
     - The 70 C null rests on a junction of another kind; pip driven to 2.60 V at power-up; the
       stretch point at -1 pA prints 1000 %; the common-mode loop's noise is 0.97 of 1.07 pA;
       product and benches in one package.
     - high / med / med / med / low
     - Built by later work (the issue that follows the reading over temperature); R11 takes RV1
       with it, R12 takes RV2.
     - (later work)
   * - R13
     - CI took 38.6 min on 8 cores and 226 CPU-minutes; the tester's hang guard was 3600 s of
       wall time, so a verdict depended on the machine's load.
     - high
     - The guard is a count: each read's transient stops after 100000 time points (ngspice's
       stop after) and fails with that reason; no guard in seconds is left in the tester or its
       tests. Where the dead-zone reads' time goes was measured and six attempts recorded with
       their Newton iteration counts; kept: a dead-zone point with no state read at once, and
       sweeps from a solved state lead in by 2 steps, not 10 (doc/notes/ci-time-dead-zone.md).
       make test prints each configuration's wall and CPU time, .ci/run the whole. Later: the
       tester's current runs as one log sweep (the function bench 48-58 s, was 214 s), and the
       channel's own benches on the channel alone, where logref's 170 devices change nothing.
       Not met: the clean-clone run of 0d8e479 took 50.2 min and 312 CPU-minutes, that of
       a17df4c (with logref and the reading rows) 45.1 min and 288; no run pinned to 2 cores was
       made (signoff/pending, ci_time).
     - .ci/run on a clean clone (README, results); tests/test_ngspice.py (the count guard, the
       dead-zone read, the seeded lead-in)
   * - R15
     - The 'tool:' row for logel's leak is only partly the tool's; the extracted figure is not
       accurate to its own limit.
     - high
     - The tool row now says only what the extraction does; the design's share is a row of its
       own (signoff/pending: logel_drawn_leak), not met. The replica sized on the drawn
       junctions and the stand-in netlist are later work.
     - signoff run signoff/logel.toml (the tool row's figures)
   * - R17
     - Claims: this table said the review came before design work; stale rows (DR2's FN, DR6 and
       R2 "not run"); crossings "every row"; "worked by hand"; make review could not fail; the
       README's run older than its head; "5-7 % above .noise"; temperature.md and the PNGs name
       no commit.
     - med
     - This table's opening, DR2, DR4, DR6 and R2 put right; doc/crossings.md and the README
       name the six rows run at the crossings; loop_known's margin is called a closed form;
       make review stops on a failed run (its output to a file, no pipe into head); the
       datasheet gives the noise figures. Not done in this step: temperature.md and the PNGs
       regenerated with their commit (make temperature and make plots were not run).
     - Read at the next review
   * - R19
     - README and datasheet gave the macro's figures from logel's schematic without saying the
       drawn logel leaks several times more.
     - med
     - Both now say so, once (logel_drawn_leak).
     - README and datasheet, Results

R3a's fix changed logel's topology (FN and bodyn's sink gave way to the diodes DA, DB and the
copy MQ, MS). The specification asks the same review of later work that changes the
architecture; it was made on 2026-12-21 (RV1, RV2 above) from the specification, the plan's
sections on the element and the block as built. It ran the block bench at tt, ss and ff and at
sf and fs at 0 and 70 C, the extracted logel_leak, and scratch decks for the leakage terms, Vb - Vw
under mismatch, the wells' tracking with the bias block's own source, the wells' description, the
gate's share of the replica's leakage and power-up. Cases it worked that held: Vb - Vw within
0.5 mV at the corners (sigma 1.6 mV over 30 samples at ff); the wells' tracking within 0.15 %;
bodyn >= 0.535 V and wellp <= 2.465 V; IC at 100 nA <= 0.89e-3; every junction reversed at ss
(Vw 0.865 V against abs(Vlog) 0.585 V at 100 nA); the null's terms at ff 70 C (MP's drain +14.55 pA,
the replica -12.47, MN -0.19, the wells' substrate -1.94) moving by less than 7 fA over pip
1.4-1.6 V; conformity of the element at sf 70 C 2.57 % at 10 pA; the drawn diffusions matching the
kit's formula. The change's own runs are in doc/notes/one-offset-wells.md.
