================================
Dongram design review findings
================================

1. Review
=========

Before design work the plan was read three times against the specification alone, each reading
looking for one kind of failure: ordinary operation, limits and mode changes, and budgets. A second
reading of the plan and the specification added two cases (S1 and S2). Each finding below was
worked step by step through the plan before it was accepted, and no requirement was eased to answer it.

2. Findings
===========

The following table lists each finding with the case that showed it, its severity, the fix and the
run that covers it. Status gives where the covering run stands now. "CI run" is the .ci/run of
commit c91b0b8 in a clean clone with an empty HOME on 2026-12-22, which simulates the column slice
extracted from its drawing and every other block from its schematic. "First-cut CI run" is the
.ci/run of commit 9c0c09d on 2026-12-20, with every block from schematics. The figures of the
failing cases were worked from the plan's own figures and were not simulated; a block bench named
in a status is a schematic run made with signoff sim while designing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A search that compares against the read threshold rounds one way, so a latch offset of
       -4.9 mV at tt leaves the read trip 9.9 mV low and the worst column near 15 mV.
     - serious
     - The search compares against T8, half a step above TM, keeping a bit when the latch finds
       RBL above the tap, so the trip ends within half a step of TM.
     - Icarus search test over one step of model offsets in 0.5 mV steps (tests/rtl); offset
       bench at tt with eight samples
     - Met. The search test passes in Icarus; the offset bench gives a worst residual of 3.39 to
       5.60 mV over eight samples against 12 mV (CI run)
   * - R2
     - Sixteen events 0.625 ns apart keep three or four write wordlines open at once, and a
       driver sized for one cell lets WBL rise by several hundred millivolts.
     - serious
     - Write driver sized for sixteen cells flipping at once (WBL low level at most 100 mV at
       sf, 1.08 V, -20 C), pulse width set with sixteen concurrent writes.
     - capture bench at every corner; sixteen_writes row at sf; blk_write at every corner; the
       sweep's simultaneous case
     - Met. Capture error at most 1 count at every corner (CI run); sixteen simultaneous writes at sf, 0 counts (CI run, R14); blk_write at or under 94 mV at every corner and at the crossings (schematic, while designing). The sweep's simultaneous runs stored the count at the event in all sixteen words at every corner
       (doc/capture_sweep.csv, datasheet section 11)
   * - R3
     - The search strobed two ladder nodes, while a read strobes a floating RBL, so kickback and
       VDDP droop differ by 5 to 27 mV between search and read.
     - serious
     - The search runs the read pulse with RWL held off and a CAL switch that loads RBL to T8
       and opens with the pulse.
     - offset bench, read configuration with dg_power, eight samples at tt
     - Met. The offset bench runs the read configuration with dg_power (CI run)
   * - R4
     - A G edge or a neighbouring WBLB falling 1.08 V before SAE steps a floating RBL by 160 to
       200 mV through 3 to 4 fF.
     - serious
     - Supply shields around RBL (0.15 fF left to each write bitline in the wire estimates), TM
       about 200 mV below VDDP, 15 mV of coupling in the swing budget.
     - capture bench with G edges reaching WBL inside every sense window; read bench at ss
     - Met. Capture at every corner and read at ss, 0 read errors, with the drawn shields extracted (CI run); RBL couples 0.06 to 0.1 fF to each write bitline and storage node of the extracted slice
   * - R5
     - An event during the search writes its word, and an event 0.5 ns before EN falls is cut
       by ISO in mid-write.
     - serious
     - ARM gates each one-shot through a latch transparent only while EVT is low; EN falling
       drops ARM first and raises ISO after the longest pulse.
     - sequence bench at ss and ff (events during two searches and 0.5 ns before EN falls);
       blk_oneshot
     - Met. wake_event at most 1 count and wake_retention 0 errors at ss and ff (CI run, sequence bench); blk_oneshot run while designing
   * - R6
     - A short EN low pulse released ISO and RESET_N while VDDP was still low.
     - serious
     - The release chain is cleared while EN is low and restarts at every EN rise.
     - sequence bench at ss and ff (EN low for 20 ns, 50 ns and longer than the release),
       wake_release row
     - Met. VDDP at 99.877 to 99.879 % of VDD at every release, at ss and ff (CI run, sequence bench), and 99.86 % or more at the first release at every corner (wake bench)
   * - R7
     - About 3,000 PSP103 devices made the capture run and the offset ramp take over 20 CPU
       minutes each.
     - serious
     - Successive approximation in eight reads for the offset, pdown starting asleep, a capture
       span of about 340 ns, read pulses only while the search or reads run, and the CPU time
       of every bench recorded.
     - bench table of the datasheet
     - Open. CI took 41.6, 36.7 and 39.9 minutes against 30 (pending row ci_time), down from
       77.3 minutes in the first-cut CI run; the times are in the bench table of the datasheet
   * - R8
     - A header wide enough for 10 mV of drop leaves little of the 70 nA asleep budget.
     - minor
     - A thick-oxide header sized with a 30 pF decap.
     - pdown bench at ff; droop_mv of the power bench; blk_power
     - Met. 149.6 nA asleep at ff against 400 nA (CI run); the droop is in the results table
   * - R9
     - Q showed the last search decisions after READY.
     - minor
     - Q is held low from EN falling until the first read after READY.
     - wake_q_low row
     - Met. wake_q_low 0 at ss and ff (CI run, sequence bench), and Q low until the first read at every corner (wake bench)
   * - R10
     - A trim made at 1.08 V is 13 mV off at 1.32 V.
     - minor
     - The datasheet asks for a new wake-up after a supply change.
     - two samples trimmed at 1.08 V and read at 1.32 V, and the reverse, outside CI (offset_supply_up and offset_supply_down)
     - Met as stated. Worst residual 9.34 and 7.36 mV trimmed at 1.08 V and read at 1.32 V, 7.53 and 5.03 mV the reverse, against 12 mV (schematics, signoff sim of commit b3230c1); the same runs on the extracted column stopped at their 45-minute limit beside CI and have not been repeated; the datasheet asks for a new wake-up after a supply change
   * - R11
     - A read overlapping a write of the same word returns mixed bits.
     - minor
     - Such a read is undefined for an event from 3 ns before to 2 ns after the read edge, one
       window in the datasheet and the capture measure, and in the model.
     - capture bench, reads during the captures (capture_reads row)
     - Met. Reads during the captures return the word's content at every corner (CI run); reads within the undefined window are not checked. The model returns X for such a read
       (model/dongram_model.sv, its testbench in the model bench)
   * - R12
     - The wake bench checked neither the trim nor retention at the corners.
     - minor
     - It prints the codes, checks a preloaded pattern after READY and reports VDDP at each
       release.
     - wake bench at every corner
     - Met. The wake bench prints the codes, checks the pattern and VDDP at the release at every corner (CI run)
   * - R13
     - The slow SR latch and XOR delays exceeded their lines.
     - minor
     - Rebudgeted to 0.3 and 0.85 ns, a 3.45 ns target.
     - read bench at ss, -20 and 85 C
     - Met. Read access 3.008 and 3.024 ns at ss, -20 and 85 C, against 4 ns (CI run)
   * - S1
     - The counter runs during the search. With G0 edges in the sense window, 15 mV of coupling
       and +14 mV of latch offset, the search keeps code 8 and the trip ends at TM + 19 mV.
     - serious
     - CAL holds every write bitline still during the search (dg_wdrv forces WBL high and
       WBLB low), so G edges never reach the bitlines.
     - offset bench with G counting at 100 MHz, edges in the sense window, through the search;
       blk_write (cal_move_mv)
     - Met. The offset bench counts G through the search (CI run)
   * - S2
     - The capture bench writes only zeros into columns 0 to 5, so two crossed G lines go
       unseen.
     - serious
     - A pattern bench captures eight one-hot and eight one-cold Gray codes, one a word, with
       G still around each event, and checks every bit on read-back.
     - capture_pattern row
     - Met. capture_pattern 0 bit errors at tt and sf (CI run)
   * - R14
     - A flat wavefront opens all sixteen write wordlines at once, but the capture bench spaced its
       events 0.625 ns apart, so no CI run had more than three or four open together, and its G
       edges fell after SAE at ff.
     - serious
     - The arm bench fires all sixteen words at once, 0.25 ns after a G edge, on the extracted
       column at sf (sixteen_writes row). The capture bench's G edges now follow RCLK by 0.3 ns,
       which lands them between precharge-off and SAE at every corner (capture_window row). The
       full sweep stays outside CI.
     - sixteen_writes at sf; capture_window at every corner; the sweep
     - Met. sixteen_writes 0 counts at sf and capture_window 100 % at every corner (CI run).
       The sweep ran its five runs at every corner on the extracted column (doc/capture_sweep.csv,
       datasheet section 11): every word of every run within one count, and the stored code
       steps to the next count 1.10 to 2.04 ns before the count ends over the corners
   * - R15
     - ARM took 1.1 to 1.9 ns from 50 to 90 %, so an event just after READY latched a mid-level
       ARM into the one-shot's dynamic arm node.
     - serious
     - A regenerative arm latch in every one-shot, a pulse that starts only from a resolved latch,
       and READY taken from ARM through a Schmitt trigger above the latch trip.
     - arm_order at ss and ff, events from 3 ns before to 1 ns after READY; blk_oneshot sweep
     - Met. arm_order 0 words at ss and ff (CI run); blk_oneshot sweep run while designing
   * - R16
     - The model's read equation had no sense-enable term, and a circuit fault aimed at it could
       not be caught by the model row alone.
     - serious
     - Model access built from RCLK to SAE, the latch, SR latch, converter and output, and a
       model fault sized so that a transistor row fails too.
     - the model and its fault
     - Met. The model's access is built from those terms (model/dongram_model.sv). The planted
       fault rtime_replica_cap draws the SAE replica capacitor 4 um long, the project row
       sense_enable on blk_rtime catches it (CI run), and the model's access moves with it from
       3.096 to 4.378 ns at ss (model bench on a patched copy, datasheet section 10.5)
   * - R17
     - Gating the read clock at EN falling would skip a strobe of the search on a 3 ns EN pulse
       while the search kept its state.
     - serious
     - The read clock is not gated at EN, and RESET_N reaches the search only through its
       synchroniser, so an EN pulse either changes nothing or restarts the wake-up. The
       datasheet states that a read pulse can fire within the sleep delay after EN falls.
     - sequence bench, EN low for 2 ns across a strobe of the search and 4 ns across an RCLK
       edge after READY, at ss and ff
     - Met. Both EN pulses were kept at ss and ff with the codes, the stored words and Q as before: wake_retention 0, wake_q_low 0, wake_event 1 count (CI run)
   * - R18
     - Drawing, extraction and balancing the latch would need two passes unless ordered.
     - serious
     - The CI cut and the schematic repairs landed first; RBL and the latch were drawn and
       extracted first, and the tap load was set from the extracted RBL.
     - the landing of each step
     - Done, with one extra pass. The column was drawn on its own branch and merged once its
       configuration passed. The latch was then changed (a tap sample switch, item 3 of section 3),
       so it was drawn again and XMCT was sized a second time, from the extracted RBL
   * - R19
     - model.access_error_pct must be printed as an absolute value.
     - minor
     - The model bench prints it so.
     - the model bench
     - Met. model.access_error_pct is the absolute difference as a share of the reference
       (benches/cmd/model.py); 2.28 to 3.98 % at the five corners in the CI run
   * - R20
     - A crossing kept as a row needs a corner that every corner-less locked row then runs at.
     - minor
     - No crossing failed, so none is kept as a row; the crossings run outside CI from
       benches/crossings.toml.
     - make crossings
     - Met. No block failed at the crossings (datasheet, section 9)
   * - R21
     - KLU breaks .noise.
     - minor
     - KLU is set in each transient deck, not in the configuration.
     - every macro deck
     - Done. Every macro deck sets KLU (gen_benches.py); the two noise decks of the model bench
       run .noise without it
   * - R22
     - With a seeded noise term a latch offset within 1 mV of a tap boundary ends one code off.
     - minor
     - The logic bench runs its code checks with the noise term off.
     - the logic bench
     - Met. The code checks run with the noise term off, saturated codes are expected past both
       ends, and only the four wake-ups with noise allow a code one off; logic.failures 0 (CI run)
   * - R23
     - Once dg_column.spice loses its wire estimates a schematic run lacks the column's wire loads.
     - minor
     - Schematic figures kept beside extracted ones name the commit that made them.
     - README results table
     - Done. The schematic figures of the README name the runs of commit 07d5b1c that made them

3. Repairs of the first cut
===========================

A review of the first cut found the following faults in the built design. Each repair below names
the run that shows it and its result. "CI run" is as in section 2; block benches are
schematic runs made with signoff sim while designing unless they are of signoff/dg_column.toml,
which run on the extracted column.

.. list-table::
   :header-rows: 1
   :widths: 4 26 36 34

   * - Item
     - Fault
     - Repair and run
     - Result
   * - 1
     - Arm order (R15). ARM crossed half supply 0.8 ns after READY and reached 90 % 1.9 to 2.7 ns
       after it, so an event in that gap latched a mid-level ARM.
     - Regenerative arm latch in each one-shot, READY from ARM through a Schmitt trigger. Arm
       bench at ss and ff, events stepped from about 4.4 ns before to 3 ns after READY in 0.5 ns
       steps (arm_order row).
     - arm_order 0 at ss and ff (CI run): every stepped word kept its code or captured within one count, with no partial pulse; events from 0.96 ns (ss) and 0.43 ns (ff) before READY on were captured, earlier ones kept
   * - 2
     - Residual bias. On a further fixed-seed draw (seed 17, eight samples at tt, schematics,
       commit a37a7cf) the 64 residuals lay from -8.34 to +2.30 mV, centred at -2.97 mV.
     - The offset measure took VPRE and TM at SAE, after VDDP had dropped under the read pulse,
       while the floating RBL kept the level of the clock edge; both are now taken at the clock
       edge. XMCD set to 0.155 um. Offset bench, seed 17 and the default draw, schematics
       (commit b3230c1), then the default draw on the extracted column. On the drawn column the
       CAL switch gates are joined on poly, away from RBL, and XMCD is 0.26 um long (design
       failures 7.6).
     - Schematics: seed 17 from -5.83 to +5.15 mV, centred at +0.17 mV, worst 4.32 to 5.83 mV;
       default draw (six samples) centred at +0.11 mV, worst 3.66 to 5.36 mV. Extracted column,
       first drawing (CI run of commit 184ad9f): centred at +4.07 mV, worst 6.90 to 8.89 mV.
       Drawing with the CAL gates on poly and XMCD at 0.26 um (CI run): 64 residuals centred at
       -0.06 mV, from -5.60 to +5.41 mV, worst 3.39 to 5.60 mV
   * - 3
     - Kickback. A read of 0 dipped RBL by 235 to 270 mV within 1 ns of SAE, and during the
       search the kick difference (about 40 mV at fs) reversed the input, with two crossings at
       the uncounted strobe.
     - A PMOS sample switch cuts the latch's tap input TAPIN from the selector while SAE is
       high, a half-size dummy on RBL, XMCT on TAPIN. blk_kick prints both kicks, their
       difference and the output crossings for a read and four search strobes; blk_colkick does
       the same on the extracted column, where XMCT was lengthened to 0.8 um.
     - Extracted column, five corners: search-strobe kick difference -7.7 to +10.9 mV, one
       crossing at every strobe; the read of 0 dips RBL by 167 to 256 mV and TAPIN by 157 to
       225 mV, a difference of 10 to 31 mV against an input of 177 to 216 mV
   * - 4
     - Read after EN falls. A read pulse fires at an RCLK edge 4.4 to 4.6 ns after EN falls.
     - Stated in the datasheet (section 3.4), with the read clock left ungated (R17). Sequence
       bench at ss and ff with EN low for 2 ns across a search strobe and 4 ns across an RCLK
       edge after READY.
     - Sequence bench at ss and ff (CI run): both pulses kept (short_pulses 2), wake_retention 0, wake_q_low 0
   * - 5
     - Sixteen writes at once (R14). No CI run opened more than three or four write wordlines
       together, and the capture bench's G edges missed the sense window at ff.
     - Arm bench: sixteen events at once 0.25 ns after a G edge, extracted column at sf
       (sixteen_writes row). Capture bench: G edges 0.3 ns after RCLK (capture_window row).
     - sixteen_writes 0 counts at sf; capture_window 100 % at every corner (CI run)
   * - 6
     - Undefined read window. The datasheet gave 2 ns before to 4 ns after the read edge, the
       capture measure skipped reads from 2 ns before to 4 ns after the event.
     - One window in both, an event from 3 ns before to 2 ns after the read edge, from the write
       pulse (closes at most 1.94 ns after the event, blk_oneshot at fs) and the sensing interval
       (SAE at most 1.35 ns after RCLK, blk_rtime at ss).
     - Datasheet section 3.2 and measure/capture.py give the same window; the capture bench
       skipped no read in the CI run
   * - 7
     - Q hold. Q bits glitch to the other rail for up to 2 ns after RCLK through the XOR tree.
     - The capture bench prints the Q hold time (first read after READY left out); the datasheet
       gives it and says that Q is invalid until the access time.
     - Q hold from 1.14 ns at ff to 2.55 ns at ss (CI run); datasheet sections 3.2 and 4
   * - 8
     - The sleep-delay reason of dg_power sized it for a 5.3 ns write pulse at ff.
     - Corrected from blk_power with sixteen one-shot loads: ISO follows EN by 5.5 to 8.9 ns,
       and the wordline of an event 0.2 ns before EN falls closes 4.2 ns or more ahead of it.
     - The comment of dg_power gives these figures; at the crossings the wordline closes 4.7 to
       7.1 ns ahead of ISO, with write pulses of 0.995 to 1.652 ns (datasheet section 9)
   * - 9
     - Fresh-machine set-up. make test stopped with "No module named pytest" in a fresh clone.
     - requirements.txt pins the Python packages; make deps installs them, every make target
       that runs Python depends on it, and .ci/run calls the same step.
     - The .ci/run of the release commit in a clean clone with an empty HOME installs them
   * - 10
     - Crossings not run.
     - Each block's shortest bench at the four supply and temperature crossings and the two
       passive crossings (benches/crossings.toml, make crossings).
     - Datasheet section 9. No block failed there
   * - 11
     - R10 not run.
     - offset_supply_up and offset_supply_down: two samples trimmed at 1.08 V and read at
       1.32 V, and the reverse.
     - Worst residual 9.34 and 7.36 mV trimmed at 1.08 V and read at 1.32 V, 7.53 and 5.03 mV the reverse, against 12 mV (schematics, signoff sim of commit b3230c1); the same runs on the extracted column stopped at their 45-minute limit beside CI and have not been repeated


4. Repairs of the built macro
=============================

A review of the built macro found the following faults on cases that its benches did not hold,
and set the CI run a budget of 140 run-minutes. Each repair below names the run that shows it and
its result. "CI run" here is the .ci/run of commit ad94c0b in a clean clone with an empty HOME on
2026-12-22; block benches are schematic runs made with signoff sim.

.. list-table::
   :header-rows: 1
   :widths: 4 26 36 34

   * - Item
     - Fault
     - Repair and run
     - Result
   * - 1
     - Runt EN pulses (R24). An EN low pulse of 4.75 to 6.5 ns at ff (6.5 to 7 ns at tt, 8 to
       10 ns at ss) started a power-down but cleared the release ramp only in part, so RESET_N
       came back 9.6 to 47 ns after EN in place of the full delay.
     - A regenerative sleep decision in dg_power (design failures 3.8). blk_enpulse runs EN low
       pulses of 1 to 25 ns at every corner, in 0.1 ns steps from 4 to 6.5 ns, where every
       corner's decision now lies, and in 0.5 to 1 ns steps across the old windows at tt and
       ss, and counts every pulse that neither keeps the wake state nor restarts the full delay,
       that leaves RESET_N or ISO between 10 and 90 % of VDD for longer than twice its own edge,
       or that releases with VDDP under 95 % (en_pulse_outcomes row, in CI).
     - en_pulse_outcomes 0 at tt, ss, ff, sf and fs (CI run). Longest pulse kept 4.2 ns at ff to
       5.9 ns at ss, shortest restarting pulse 4.3 to 6.0 ns, full delay 57.8 to 83.8 ns.
       Datasheet section 3.4
   * - 2
     - EVT width (R25). A falling EVT ends the write pulse through the series device that holds
       SB low; the margin of a 2 ns EVT over the natural close was not given.
     - blk_oneshot adds an event with EVT high for 1 ns and times the cut from EVT falling to
       WWL falling; the margin is 2 ns plus the cut less the natural close. Run at the five
       corners and the five crossings of benches/crossings.toml (signoff sim, commit ad94c0b).
     - Smallest margin 0.14 ns at fs, 1.08 V, 85 C, where the pulse closes 2.24 ns after the
       event and a falling EVT cuts it 0.38 ns after its edge; 0.37 ns at ff_low, 0.44 ns at
       ss, 1.08 V, -20 C (close 2.03 ns), up to 0.98 ns at ff_cold. A 2 ns EVT still gives the
       full pulse at every corner and crossing. Datasheet sections 3.1 and 3.2
   * - 3
     - Q hold (R26). The datasheet's 1.14 ns came from ff, 85 C; at ff, 1.32 V, -20 C Q moved
       1.038 ns after RCLK.
     - Capture bench at ff with --at temp=-20 (signoff sim, commit ade7cce), beside the CI run's
       five corners.
     - 1.04 ns at ff, 1.32 V, -20 C; 1.14 to 2.56 ns at the five corners of the CI run. The
       timing table gives at least 1.04 ns (datasheet sections 3.2 and 4)
   * - 4
     - ARM ahead of READY (R27). The datasheet said about 1 ns.
     - The arm bench on the extracted column prints how long before READY the ARM pin crosses
       half supply, and the offset from READY of the earliest stepped event that stored a new
       code (CI run at ss, ff and sf).
     - ARM leads READY by 1.67 ns at ss, 1.36 ns at sf and 0.91 ns at ff, and 0.76 ns at ff,
       -20 C (signoff sim of commit ade7cce); the earliest captured events came 0.96, 0.52, 0.42
       and 0.20 ns before READY. Datasheet section 3.3
   * - 5
     - Residuals past half a step (R28). The datasheet said every trip point ends within half a
       step of TM; eight further samples gave up to 6.09 mV at tt.
     - The half-step statement is replaced by the measured spread and its reasons: the
       quantisation of one tap step, the kick difference at the search inputs (blk_colkick, up
       to 4.4 mV at tt and 10 mV at ss), the mismatch of the taps and noise.
     - Not removed. CI run, eight samples at tt: 64 residuals from -5.60 to +5.42 mV, mean
       -0.04 mV, standard deviation 2.96 mV, three past 5 mV; datasheet section 3.3 gives them
       and their reasons. The review's eight further samples were not rerun
   * - 6
     - VDDP droop (R29). Sixteen writes at once pull VDDP down about twice the 14.7 mV of the
       power bench.
     - The arm bench's sixteen-write step prints the droop (CI run at ss, ff and sf, and the arm
       bench at ff with --at temp=-20, signoff sim of commit ade7cce).
     - 28.3 mV at ff, 1.32 V, 85 C, 27.1 mV at ff, -20 C, 22.0 mV at ss and 21.6 mV at sf, against
       14.8 mV from the power bench; the README gives the worst case
   * - 7
     - RBL above VDD (R30). At fs RBL stood at 1.085 to 1.098 V at SAE.
     - Column bench at fs with four extra measures in a scratch copy (design failures 5.8).
     - The precharge device's channel charge and gate overlap as PRE_N rises, with PRE_N over
       the supply; the search sees the same step and the trim takes it in. No change
   * - 8
     - Absolute paths in the header of doc/capture_sweep.csv.
     - measure/sweep_table.py names each run folder from the project's root, and from the
       build folder for a run made in another clone (commit 94fc572).
     - The committed table names only relative folders; tests/test_sweep.py checks the header
   * - 9
     - make typical printed nothing for 11 minutes.
     - Every make target that runs benches prints what it runs, at which corners, and its
       expected CPU and wall minutes before it starts.
     - make typical, wake, corners, mismatch, model-check, crossings, sweep, flow, pytest and
       signoff print their line first
   * - 10
     - Four solver sets found by trial, and step collapses that moved with the stimulus.
     - The collapse on the VDDP ramp came from the eight sense-latch outputs, which have no
       reset and rose balanced at mid-supply into the Gray-to-binary tree; ISO now holds the
       tree's inputs low until the release (dg_g2b, XMCL0 to XMCL7). One solver set for every
       macro deck (design failures 6.9).
     - Gear, truncation tolerance 1, relative tolerance 5e-4, 10 aF from every node and 1 ns
       steps in every macro deck, blk_enpulse and the model bench. The wake deck adds KLU, after
       its run at fs stopped in the CI run, so two sets remain. Costs in datasheet section 7;
       ci_time stays pending
   * - 11
     - Read clock at 100 MHz.
     - A trial at ss with RCLK at 100 MHz throughout.
     - Not adopted: datasheet section 4 gives the reasons; RCLK stays 10 to 50 MHz
   * - 12
     - EN high while VDD ramps trims below 1.08 V, and the trim fails residual_offset at full
       supply.
     - Datasheet sections 2 and 3.3: EN rises only once VDD is in range.
     - Documents only; no project bench powers up with EN high.
