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
commit 9c0c09d in a clean clone on 2026-12-20, with every figure from schematics with estimated wire
loads. The figures of the failing cases were worked from the plan's own figures and were not
simulated; a block bench named in a status is a schematic run made with signoff sim while designing.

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
     - Met. The search test passes in Icarus; the offset bench gives 6.27 to 8.30 mV worst residual over eight samples against 12 mV (CI run)
   * - R2
     - Sixteen events 0.625 ns apart keep three or four write wordlines open at once, and a
       driver sized for one cell lets WBL rise by several hundred millivolts.
     - serious
     - Write driver sized for sixteen cells flipping at once (WBL low level at most 100 mV at
       sf, 1.08 V, -20 C), pulse width set with sixteen concurrent writes.
     - capture bench at every corner; blk_write at every corner; the sweep's simultaneous case
     - Met on schematics. Capture error at most 1 count at every corner (CI run); blk_write at or under 93 mV at every corner (schematic, while designing). The sweep is not built yet (pending)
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
     - Met on schematics. Capture at every corner and read at ss, 0 read errors (CI run); the extracted column is not drawn yet (pending)
   * - R5
     - An event during the search writes its word, and an event 0.5 ns before EN falls is cut
       by ISO in mid-write.
     - serious
     - ARM gates each one-shot through a latch transparent only while EVT is low; EN falling
       drops ARM first and raises ISO after the longest pulse.
     - wake bench (events during two searches and 0.5 ns before EN falls); blk_oneshot
     - Met. wake_event at most 1 count and wake_retention 0 errors at every corner (CI run); blk_oneshot run while designing
   * - R6
     - A short EN low pulse released ISO and RESET_N while VDDP was still low.
     - serious
     - The release chain is cleared while EN is low and restarts at every EN rise.
     - wake bench (EN low for 20 ns, 50 ns and longer than the release), wake_release row
     - Met. VDDP at 99.86 % of VDD or more at every release, every corner (CI run)
   * - R7
     - About 3,000 PSP103 devices made the capture run and the offset ramp take over 20 CPU
       minutes each.
     - serious
     - Successive approximation in eight reads for the offset, pdown starting asleep, a capture
       span of about 340 ns, read pulses only while the search or reads run, and the CPU time
       of every bench recorded.
     - bench table of the datasheet
     - Open. Runs take up to 27.6 minutes each under a full CI load and CI took 77.3 minutes against 30; the times are in the bench table of the datasheet (pending row ci_time)
   * - R8
     - A header wide enough for 10 mV of drop leaves little of the 70 nA asleep budget.
     - minor
     - A thick-oxide header sized with a 30 pF decap.
     - pdown bench at ff; droop_mv of the power bench; blk_power
     - Met. 148.9 nA asleep at ff against 400 nA (CI run); the droop is in the bench table
   * - R9
     - Q showed the last search decisions after READY.
     - minor
     - Q is held low from EN falling until the first read after READY.
     - wake_q_low row
     - Met. wake_q_low 0 at every corner (CI run)
   * - R10
     - A trim made at 1.08 V is 13 mV off at 1.32 V.
     - minor
     - The datasheet asks for a new wake-up after a supply change.
     - one sample trimmed at 1.08 V and read at 1.32 V, outside CI
     - Not run. The trim at 1.08 V and read at 1.32 V is not simulated yet; the datasheet asks for a new wake-up
   * - R11
     - A read overlapping a write of the same word returns mixed bits.
     - minor
     - Such a read is undefined from 2 ns before to 4 ns after the word's event, in the
       datasheet and in the model.
     - capture bench, reads during the captures (capture_reads row)
     - Met. Reads during the captures return the word's content at every corner (CI run); reads within the undefined window are not checked
   * - R12
     - The wake bench checked neither the trim nor retention at the corners.
     - minor
     - It prints the codes, checks a preloaded pattern after READY and reports VDDP at each
       release.
     - wake bench at every corner
     - Met. The wake bench prints the codes, checks the pattern and VDDP at each release at every corner (CI run)
   * - R13
     - The slow SR latch and XOR delays exceeded their lines.
     - minor
     - Rebudgeted to 0.3 and 0.85 ns, a 3.45 ns target.
     - read bench at ss, -20 and 85 C
     - Met. Read access 2.90 and 2.91 ns at ss, -20 and 85 C, against 4 ns (CI run)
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
