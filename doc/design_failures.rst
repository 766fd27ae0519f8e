==============================
Dongram design failures
==============================

Each note gives a failure met while the design was built, its cause and the fix. Every figure
comes from a run made with signoff sim while designing, on the bench named in its note, at tt unless
a corner is named, on schematics unless the note names the extracted column (the benches of
signoff/dg_column.toml and the macro benches since the column was drawn). The figures after a fix
come from the same bench rerun then, and later changes may have moved them. A CI run or sign-off
run is named by its commit where it is used.

1. Write driver
===============

1.1 Bitline sag through a stacked pull-up
-----------------------------------------

The first dg_wdrv drove WBL from a NOR gate with two PMOS in series and made WBLB from WBL. At sf
(blk_write) WBL sagged to 0.80 V while sixteen cells flipped, the WBLB inverter starved, and WBLB
rose to 232 mV. The CAL gating moved into a small input NOR, so both bitline stages are plain
inverters.

1.2 Low level at the fast corner
--------------------------------

With 8 um pull-downs the WBL low level reached 121 mV at ff (blk_write) against 100 mV. The
pull-downs are now 10 um, and every corner of blk_write stays at or under 93 mV.

2. Cell and converter
=====================

2.1 Gate tunnelling in the read driver
--------------------------------------

The first cell leaked 1.13 nA asleep at ff, 1.32 V, 85 C (blk_cellleak), of which about 0.12 nA
was gate current in a 0.5 um read driver. The read driver is now 0.2 um, the core NMOS are 0.2 um
(the least leaky width of the kit's LV NMOS) and the pull-up is 0.5 um long, which gives 1.04 nA.

2.2 Converter over its delay line
---------------------------------

The first dg_g2b took 0.858 ns at ss (blk_g2b) against 0.85 ns. Carrying both polarities through
XNOR gates was slower still (0.846 ns with twelve more devices), because the input inverters stay
on the path. The slow prefix nodes and input inverters were upsized instead, which gives 0.73 ns.

2.3 Unconnected converter output
--------------------------------

An internal net of dg_g2b carried another name than the B6 port, which was left open. blk_g2b
showed 29 code errors, and the net was renamed.

3. Sequencer and trim logic
===========================

3.1 Wide co-simulation ports
----------------------------

A 67-bit output vector hung the co-simulation at time zero. The Icarus link of d_cosim moves each
port as one 32-bit word. The wrapper now has three output vectors of at most 32 bits, so it does
not keep to one output vector. That rule protects against Verilator's port ordering, which the
Icarus link does not have.

3.2 Extra output delay of d_cosim
---------------------------------

d_cosim adds 1 ns to every output by default, on top of the bridges. The model sets delay=20p.

3.3 Unknown outputs with no clock
---------------------------------

With reset held low from time zero Icarus saw no edge, and the outputs stayed unknown until the
first RCLK edge. The wrapper pulses its reset once at 0.1 ns, and the outputs are known at once.

3.4 Node names that differ only in case
---------------------------------------

An internal node c0 of dg_trim_io would have shorted the port C0, because SPICE names are not
case sensitive. The internal nodes were renamed.

3.5 Always-on leakage
---------------------

The first sequencer leaked 20 nA at ff, 1.32 V, 85 C (blk_power) against 30 nA. Long PMOS wherever
a device is off while asleep, narrow NMOS (a longer LV NMOS leaks more in this kit) and thick-oxide
NMOS in the header driver bring it to 15.6 nA.

3.6 Q gate too slow with long devices
-------------------------------------

A 0.5 um long Q output PMOS took 0.34 ns at ss (0.38 ns at ss, 85 C; blk_power) against 0.4 ns. It went back
to 0.3 um, which gives 0.26 ns and less than 1 nA a bit asleep.

3.7 Slow discharge
------------------

A 10 um discharge NMOS took 130 ns to pull VDDP below 0.1 V (blk_power). It is 30 um wide, and takes about
50 ns.

3.8 A short EN low pulse that cleared the release in part
---------------------------------------------------------

The sleep delay ended in an inverter on a resistor-capacitor ramp, and the same ramp cleared the
release delay through one NMOS. An EN low pulse that brought the ramp just over the inverter's
threshold started a power-down, but EN rose again before the release ramp was empty: at ff,
1.32 V, 85 C a 5.0 ns pulse raised ISO 0.35 ns after EN had risen, left the release ramp at
0.48 V, and RESET_N came back 19.7 ns after EN in place of the full delay. A sweep of the old
blk_power in 0.25 ns steps gave the window as 4.75 to 6.5 ns at ff, 6.5 to 7 ns at tt and 8 to
10 ns at ss. The decision is now a Schmitt trigger on the ramp (XHOLDP1 to XHOLDN3 in dg_power),
whose output drives the header, the release resistor and, through an inverter, the clear device.
Once taken it holds until the ramp, discharged slowly through a long NMOS after EN rises, falls back
through the lower threshold, by which time the release ramp is empty. blk_enpulse runs EN low
pulses of 1 to 25 ns at every corner, finer across each corner's old window, and counts every
pulse that neither keeps the wake state nor restarts the full delay (en_pulse_outcomes row). In
the .ci/run of commit ad94c0b it counted none at any corner: pulses up to 4.2 ns (ff) to 5.9 ns
(ss) keep the wake state, and pulses from 4.3 to 6.0 ns on restart the full delay of 57.8 to
83.8 ns. The hold after EN rises adds the sleep ramp's discharge to the lower threshold to the
release delay. READY at ff came one RCLK cycle later than in the CI run of c91b0b8 (221.8 against
201.8 ns, wake bench), which fits the added hold, and the slowest corner, ss, kept its 242.9 ns.

4. Netlists
===========

4.1 Array supply cut off by a parameter name
--------------------------------------------

The first power-down run (pdown bench) gave 26 nA at ff, 1.32 V, 85 C, and the high storage nodes sagged from
1.32 V to 1.20 V over 260 ns. The array supply was floating. ngspice replaces a node whose name
equals a parameter (here vdd, which every corner defines) when the node stands 100th or later on
an instance line, and VDD was the 121st node of the dg_core instance. The supplies now come first
in the port list of dg_core. Any earlier run of the whole macro is void.

4.2 Read pulses while waking up
-------------------------------

Every RCLK edge fired a read pulse, also during the release wait before the search, which cost
about 170 simulator time points a cycle (capture bench) for nothing and moved the bitlines of a macro that was not
ready. dg_rtime now passes RCLK only while CAL or READY is high (an AOI gate in place of the input
inverter), and an idle cycle costs about 47 time points.

4.3 Time-step failures
----------------------

With trapezoidal steps and a relative tolerance of 2e-3, the capture and pattern runs stopped with
"timestep too small" on the VDDP ramp at 17 to 19 ns, and the power-down run rang on the supply
current (plus and minus 50 uA about a mean of 26 nA). Raising the time-step tolerance that d_cosim
lowers to 1 (set xtrtol=7) made the steps too long to recover. Every macro bench now runs Gear
steps at the default tolerances, except for the longest step of the wake deck (4.4).

4.4 Step collapse in the wake run at ss
---------------------------------------

The wake run at ss stopped with "timestep too small" at 1.22 us, at an RCLK edge of the last read
sequence, after d_cosim had reported a time reversal of about 5 ps at 408.5 ns, where RESET_N fell
after EN. ngspice had retreated from a rejected step after the Icarus side had already moved on.
The logic now runs at a precision of 100 ps, inside which such retreats raise no report, but the
step collapse at 1.22 us stayed. Four solver settings were run on the wake bench at ss: 40
iterations a time point (itl4=40), Gear order 2 (maxord=2) and a 1 TOhm shunt on every node
(rshunt=1e12) each stopped at the same time point, and a relative tolerance of 1e-4 had not reached
it after 24 minutes and was stopped. A longest step of 1 ns in place of 2 ns ran through, with every
wake row met at ss, and the wake deck now uses it. The other decks keep 2 ns. In the CI run of
commit 9c0c09d every corner of every deck ran through.

4.5 A planted fault that crashed the simulator
----------------------------------------------

The first planted fault shortened the SAE replica capacitor of dg_rtime, which made the read faster
(2.24 ns at ss), so no row failed. A replica four times too long made the read run at ss stop with
"timestep too small" at 202 and 262 ns; a crash is not a catch. The planted fault is now a wrong
net on the B5 gate of dg_g2b, which reads bit 5 wrong on every word whose G7 is 1 (three of the
eight reads at ss, at both temperatures).

5. Sense path
=============

5.1 Latch memory
----------------

A NAND SR latch tied straight to the latch outputs loaded them according to the stored state,
which gave 10 to 20 mV of memory of the last decision, and the offset search locked onto the
previous answer. Inverters now buffer both latch outputs into a NOR SR latch, and a hysteresis test
shows none at 0.5 mV resolution (blk_saoffset).

5.2 Offset
----------

The first latch had 14 mV of sigma offset (blk_saoffset). A weak 0.5 um tail, longer latch NMOS and
a 2 by 0.3 um input pair give about 9.5 mV.

5.3 Kickback
------------

A 4 by 0.4 um input pair kicked the floating RBL and TAP by about 460 mV, and their unequal
capacitance made RBL read about 90 mV high, so a CAL cycle at code 9 gave the wrong decision
(blk_sense). A 17 fF MOS capacitor on TAP, matched to the RBL load, and the smaller pair bring the
fixed offset to 0 to 8 mV.

5.4 Search and read saw different bitline levels
------------------------------------------------

In a read RBL rises about 10 mV as the precharge device opens and about 10 mV from RWL coupling, in
the search only about 11 mV from the CAL switch, so the search trip sat 15.5 mV from the read trip
(blk_sense). The precharge device and the CAL switch are now the same size and driven by matching
gates, and a dummy PMOS on RBL gives the search the RWL coupling. The remaining error is 1.1 mV.

5.5 T8 disturbed at the start of the search
-------------------------------------------

When CAL rises the eight CAL switches pull T8 up by 7 to 9 mV, which has not settled by the first
strobe 10 ns later (blk_ladder). The trim logic now lets one strobe pass uncounted after CAL rises.

5.6 Tap recovered faster than the bitline
-----------------------------------------

Through the tap selector TAP recovered from the latch kick within the decision, while the floating
RBL could not, and during the search, where bitline and tap are within 3 to 21 mV, the kick
difference of about 40 mV at fs reversed the input, so latch outputs crossed half supply twice at
the uncounted strobe (blk_kick). A PMOS sample switch now cuts the latch's tap input TAPIN from the
selector while SAE is high, with a half-size dummy on RBL for its turn-off charge, so both inputs
float and equal capacitance gives equal kicks. Every strobe of blk_kick now decides in one
crossing.

5.7 Output dip under half supply
--------------------------------

With the tap input floating, the latch kicked both inputs deeper, and at ss the common-mode dip of
OR and OT reached below half supply while the latch decided (blk_trip). Narrower regenerative NMOS
(1 by 0.4 um) and strong PMOS loads (4 by 0.13 um) keep the losing output above half supply, and
a longer SAE replica (XMR2C at 1.5 um, about 45 fF) gives a 3 mV search input the time to set the
SR latch before SAE falls.

5.8 RBL above the supply at fs
------------------------------

At fs, 1.08 V, 85 C, column 0's RBL stood at 1.085 to 1.098 V at SAE when words 0 and 1 were
read, over VDD. The charge comes from the precharge device of dg_pre turning off: as PRE_N rises,
the PMOS channel charge and its gate-drain overlap go onto the floating RBL, and PRE_N itself
overshoots the supply through the Miller capacitance of its driver. The column bench at fs, with
four measures added to a scratch copy of benches/column.sp (not committed), gives RBL 1.0800 V
before PRE_N rises, 1.0850 V 0.25 ns later with PRE_N at 1.097 V, and at most 1.0886 V before
the read wordline takes it back to 1.078 V. The same step occurs in every strobe of the search,
where the CAL switch and its gate driver match the precharge device (5.4), so the trim takes it in
and nothing fails. The fast PMOS of fs gives the largest channel charge.

6. Benches and run time
=======================

6.1 Looser step control on the VDDP ramp
----------------------------------------

A time-step tolerance of 4 in place of the 1 that d_cosim sets (set xtrtol=4) took 31 % off the
read deck at tt (373 against 541 s, access time 0.15 % longer), but the capture run at ss stopped
with "timestep too small" at 29 ns on the VDDP ramp, and the offset deck at 19.7 ns. The decks keep
the tolerance of 1.

6.2 KLU on the offset deck
--------------------------

With KLU the offset deck had not passed 100 ns of the VDDP ramp after 6 minutes, where the default
solver took 146 s. The VPRE instrument of that deck is made of behavioural sources. The offset deck
kept the default solver until the extracted column needed a tighter tolerance there (6.8), and
since then it runs KLU as every other macro deck does, through the ramp at the same pace.

6.3 A converter fault that voided its own bench
-----------------------------------------------

With the planted converter fault, the settling measure of blk_g2b found no crossing on the bit
that never moved, and the failed measure voided the run in place of counting the wrong codes. The
bench now measures settling only on bits that start and end right, and counts every wrong code.

6.4 Q hold taken from the output enable
---------------------------------------

The first Q hold figure was 0.71 ns at tt, shorter than at ff. It came from the first read after
READY, where Q leaves its forced low level through the output enable ahead of SAE (capture bench).
That read is left out of the hold figure, which gives 1.47 ns at tt and 1.09 ns at ff.

6.5 A trim bench that kept the old search length
------------------------------------------------

blk_trim counted a failure wherever CAL stayed high for other than four cycles, but the search has
held CAL for five since the uncounted strobe came in (5.5). Every run of it since then printed one
failure, which no row read. The crossing runs showed it. The bench now expects five cycles.

6.6 Step collapse in the arm deck
---------------------------------

The arm deck runs without the trim logic, so d_cosim does not tighten the truncation tolerance to
1 as in the other macro decks. Its steps collapsed on the VDDP ramp at ss (arm bench). The deck
sets trtol=1 itself and keeps the wake deck's longest step of 1 ns.

6.7 Offset levels taken at SAE
------------------------------

On a further fixed-seed draw of eight samples at tt, all 64 column residuals lay between -8.3 and
+1.2 mV, centred near -3.5 mV (offset bench). The measure took the precharge level and TM at SAE,
when VPRE had already dropped with VDDP under the read pulse while RBL, floating since the
precharge turned off, had not. The levels are now taken at the clock edge, before the pulse draws
on VDDP, and the CAL dummy XMCD was set to 0.155 um, between 0.13 um and 0.18 um, which left the
residuals 1 mV low and 1.6 mV high.

6.8 Step collapse on the extracted column
-----------------------------------------

With the column extracted and the new latch drawn, the sign-off run of commit cb54e34 lost six of
its 36 runs to "timestep too small": the capture and sequence runs at ss and three of the eight
offset samples, each 1 to 2 ns after an RCLK edge where the latches decide, and the arm run at ss
on the VDDP ramp, with a singular matrix reported at the internal gate node of a PSP device in the
first column. Which runs failed changed with the stop time of a deck. 10 aF from every node to
ground (cshunt) carried the arm run through, but a .ci/run of commit 9b78f0c, stopped once they
had failed, lost the capture runs at fs and ss, offset sample 5, the read run at ss, -20 C and the
wake run at tt the same way. A lower pivot threshold (pivtol = 1e-20) and a larger gmin (1e-11)
failed on the capture deck at ss, and an iteration limit of 100 on the arm deck. 1 Tohm from every
node to ground (rshunt) carried all six decks through (capture at fs and ss, offset sample 5, read
at ss, -20 C, wake at tt and arm at ss). Where a run without it had finished, the figures agree
to five digits: wake at tt gives READY at 222.133 ns both ways, read at ss, -20 C 3.01318 against
3.01317 ns, offset sample 5 a worst residual of 8.3936 against 8.3935 mV. The macro decks now
set rshunt = 1e12; it draws about 1 pA from a node at the supply, and pdown reads 149.6 nA against
148.8 nA without it. In the .ci/run of commit 87399aa it still lost two runs: the arm run at sf
stopped at 24.5 ns on the VDDP ramp, and offset samples 1 and 3 at 441.2 and 401.2 ns, the same
times as without any shunt. The arm deck sets cshunt = 10 aF in place of rshunt, and runs through
at ss, ff and sf with it. On offset sample 3, rshunt with cshunt and rshunt with reltol = 5e-4 both
run through, and KLU with rshunt stops at 401.207 ns again. On all eight samples, rshunt with cshunt
lost sample 5 at 441.2 ns, and rshunt with reltol = 5e-4 ran every sample through at about 18.5 CPU
minutes a sample. The stops lie 1.2 ns after the RCLK edge of a trip-point read, where the
instrument holds the latch within 0.5 mV of its trip point and its outputs regenerate from almost
nothing. KLU with reltol = 5e-4 and rshunt ran all eight samples through in 13.1 to 13.7 minutes a
sample, less than the 12.9 to 14.9 minutes of the default solver without the tighter tolerance, with
worst residuals of 6.90 to 8.89 mV (signoff sim of the offset bench with eight samples, with the
decks of commit 184ad9f). The offset deck sets all three, and residual_offset is met on the
extracted column.

6.9 One solver set
------------------

The macro decks had come to carry four solver sets, each found by trial where a deck had stopped
with "timestep too small" (4.3, 4.4, 6.6, 6.8, 9.6 and 9.7), and a small change of stimulus moved
the collapse. Three causes were found in turn.

On the VDDP ramp the eight sense latches' SR outputs, which have no reset, rose balanced at
mid-supply, drove the Gray-to-binary tree and the Q gates through their crowbar region and
resolved only near the top of the ramp, where the read deck and the successive-count sweep run had
stopped at 29.6 and 29.7 ns. ISO now holds the tree's inputs low until the release (XMCL0 to XMCL7
in dg_g2b), so the latches wake with D low, and the ramp runs through with Gear steps and a
truncation tolerance of 1 alone (commit 919318b).

With that set and 2 ns steps, the .ci/run of commit 919318b lost the arm runs at ff and sf at
20.3 ns, where a 2 ns step ends on the flip of dg_power's sleep decision after EN rises; no step
converged from there down to 2.5e-21 s, with the read-stack node between the two off devices of a
cell in the first column named as the trouble. 10 aF from every node (at ff and sf, signoff sim
on a copy of the decks), 1 TOhm from every node, 40 iterations a time point and a node tolerance of
10 uV (at ff, by hand on the deck of that run) each stopped at the same point, and a 1 ns step
limit ran both through. The same CI run lost offset sample 3 of eight at tt at 441.27 ns, 1.27 ns
after the RCLK edge of a trip-point read, while the latches regenerate. On the first four samples
at tt (signoff sim of the offset bench on copies of the decks), 1 ns steps without a shunt lost
samples 3 and 4 (441.27 and 321.26 ns), and 10 aF with 1 ns steps lost sample 4 at 421.26 ns;
10 aF with 2 ns steps ran all four through, but it is the set that lost the arm runs. A 0.4 to 0.6 VDD band in place of the single threshold of the
logic's input bridge changed nothing. A relative tolerance of 5e-4 with 10 aF and 1 ns steps ran
sample 4 through and then all eight samples, with worst residuals of 3.41 to 5.60 mV.

Every macro deck, blk_enpulse and the model bench's decks now take that one set: Gear steps, a
truncation tolerance of 1, a relative tolerance of 5e-4, 10 aF from every node to ground and steps
of at most 1 ns (benches/gen_benches.py, commit ad94c0b). In the .ci/run of that commit every run
went through except the wake run at fs, which stopped 1.45 ns after the RCLK edge at 220 ns, at a
search strobe, with "cause unrecorded"; run by hand on the same deck it stopped at the same point,
while without the tighter tolerance, with KLU added, or with a 100 ps delay on the logic's input
bridges it ran through. The wake deck adds KLU (commit ade7cce), which ran its five corners
through with READY within 0.01 ns of the CI run's, so two solver sets remain. Its cost, from runs on the same eight
cores with seven other runs beside each: the capture run at tt took 15.2 minutes against 12.7
without the tighter tolerance, and an offset sample 8.8 to 9.4 minutes against 7.1 to 7.2 with six
runs beside it. No cause was found for the two remaining collapses, so the tolerance stands in for
a mend.

6.10 A step limit on blk_rtime
------------------------------

A longest step of 20 ps added to blk_rtime to shorten it made its run at ss stop at 75 ns, on the
current of its VDDP source, and sense_enable went unmeasured, which also left the planted replica
fault with nothing to catch. blk_rtime runs without the step limit again.

7. Layout
=========

7.1 TAP lighter than the drawn RBL
----------------------------------

The first TAP capacitor (2 by 0.55 um, sized for an estimated 17 fF) left TAP at 19.4 fF against
24.8 fF on the extracted RBL (blk_colcap at 10 GHz, tt). Two fingers of 1.4 um give 24.9 fF.

7.2 Substrate tie at the edge of a wide n-well
----------------------------------------------

The kit's DRC deck grows a buried layer out of wide n-wells, and the ntap1 of the tap selector
overlapped its edge by 0.13 um (NBL.a). The tap-selector ties now sit inside the well, between the
two branches.

7.3 Dummies beside the input pair
---------------------------------

A dummy that shared diffusion with the latch input pair, gate on VSS, was kept by LVS as a device
with no schematic match. Only devices with source, drain and gate on one net are dropped, so the
dummies are separate PCells with every terminal on VSS.

7.4 Tap load sized for the estimated bitline
--------------------------------------------

With the column drawn and extracted, the balancing gate XMCT at 2 by 0.585 um, sized for the
estimated RBL, left the kick difference at +38 to +44 mV on the search strobes (blk_colkick at
tt); at 0.9 um it was -13.5 to -18 mV. At 0.8 um it lies within -5.5 to +0.7 mV, and within -7.7
to +10.9 mV at the five corners, with one crossing at every strobe.

7.5 TAPIN without a DC level
----------------------------

blk_colcap first measured TAPIN with the sample switch off, where the gates on TAPIN leak more
than the switch and TAPIN settled at 0.26 V, with the MOS capacitor depleted. The bench measures
with the latch in reset, where TAPIN follows the tap.

7.6 The drawn CAL switch line couples into RBL
----------------------------------------------

On the extracted column the offset residuals centre at +4.07 mV (64 residuals of eight samples in
the CI run of commit 184ad9f, worst 8.89 mV against 12 mV), where the schematic gives +0.11 mV. The
extraction gives 0.26 fF from CALSW_N to RBL against 0.06 to 0.07 fF from each RWL: a Metal1 strap
joining the gates of XMC and XMCD runs 0.235 um from the RBL strap, so at the opening of the CAL
switch the search sees RBL higher than a read does. A trial drawing joined the two gates on poly
with the contact beyond the RBL strap, which cut the coupling to 0.088 fF (DRC clean, LVS matched),
but the residuals then centred at -3.90 mV (seven samples at tt, offset bench on the trial drawing;
the eighth stopped with "timestep too small" at 421 ns). The coupling that the strap gave the
search had hidden a low offset of about -4 mV in the rest of the extraction, so the CAL dummy
XMCD, whose gate couples the CALSW_N edge into RBL, makes it up on the poly-joined drawing. Three
lengths were tried with signoff sim of the offset bench, eight samples at tt, on trial drawings
made from commit 24b1f66:

======== ================ ============== ================ ======================================
XMCD, um Residual centre  Residuals, mV  Worst a sample   Note
======== ================ ============== ================ ======================================
0.23     -1.74 mV         -6.60 to 3.40  4.60 to 6.60 mV  64 residuals
0.29     +1.52 mV         -5.11 to 6.39  3.90 to 6.39 mV  64 residuals
0.26     -0.23 mV         -5.60 to 5.41  4.18 to 5.60 mV  56 residuals; sample 6 stopped at 441.2 ns
======== ================ ============== ================ ======================================

The centre moves by about 54 mV per um of XMCD, and at 0.26 um the residuals are centred on TM with
the worst near the half-step floor of 5 mV. The drawn precharge device and XMCD moved 0.105 and
0.105 um towards the well edge to make room for the longer gate (DRC clean, LVS matched). Sample 6
stopped 1.2 ns after the RCLK edge of a trip-point read, as in section 6.8. On that sample alone,
run by hand in ngspice on the deck and extracted netlist of that run, a relative tolerance of 3e-4
(13.0 CPU minutes), a 0.5 ns step limit (12.1) and 10 aF from every node to ground besides rshunt
and 5e-4 (11.7) each ran it through with a worst residual of 3.38 to 3.41 mV, while the default
solver in place of KLU stopped at 441.2 ns again. The offset deck now sets the 10 aF as well, and
with it all eight samples of the same drawing run through: 64 residuals centred at -0.06 mV, from
-5.60 to +5.41 mV, worst 3.39 to 5.60 mV a sample (signoff sim of the offset bench at tt on the
sources of the commit that made this change).

8. One-shot and arm
===================

8.1 An event just after READY lost
----------------------------------

With READY and ARM rising together, an event 0.19 ns after READY at ss and 0.47 ns after it at
ff caught ARM mid-swing in the dynamic arm node, and the word kept its old code (arm bench). The
arm latch is now regenerative, and READY is taken from ARM through a Schmitt trigger, so READY
rises only once ARM has passed the latch trip.

8.2 Partial pulses from a feedback-only latch
---------------------------------------------

A first regenerative latch closed only by its feedback gave partial wordline pulses, up to 58 % of
the supply, for edges near its balance point (blk_oneshot sweep). A source-coupled gate now starts
the pulse only from a resolved latch.

8.3 Pulse shortened by the new latch
------------------------------------

The added latch delay came out of the pulse width, which fell below the write time of sixteen
cells at ff (blk_oneshot). The delay devices are 1.35 um long, and the pulse now runs from the
armed event.

8.4 Slow ARM
------------

Sixteen arm latches on ARM slowed its rise to 3.2 ns (blk_power with sixteen one-shot loads). ARM
pull-ups of 3 um bring it back under 1 ns.

9. Model, trim logic and flow
=============================

9.1 Step collapse in the model's reference deck
-----------------------------------------------

The model bench's reference deck, a short read run of the whole read path on the extracted column,
stopped at sf with "timestep too small" on a node of a cell's read stack. A relative tolerance of
5e-4, as in the offset deck, carries it through at every corner.

9.2 No operating point for the latch noise
------------------------------------------

A .noise run needs a DC operating point, and with SAE high the latch's tap input floats, so the
latch has none at its decision bias. A run with SAE held at half the supply gave about 1.4
uV/sqrt(Hz), which no latch of this size makes, and a trial deck with SAE high and both inputs held,
run by hand in ngspice at tt on the extracted column, gave 0.76 uV/sqrt(Hz): in that steady state
the input pair sits in triode with its drains at 0.1 V and almost no gain. The latch noise deck now
holds the state at the start of a decision, outputs at VDDP and the pair's drains 0.2 V below it,
and reads the drain currents through a transresistance, which gives 7.6 nV/sqrt(Hz) at tt (model
bench of the .ci/run of commit c91b0b8), close to 4kT gamma / gm of the pair.

9.3 A slow detailed route
-------------------------

The first floorplan of dg_trim (40 % core utilisation, placement density 0.60) took 290 s of CPU
time through the flow, 234 s of it in one detailed-route pass that cleared a congested corner.
35 % and 0.50 take about 115 s with no violation.

9.4 Figures named twice
-----------------------

The flow script first printed its figures as flow.setup_slack_ns and so on, and signoff judged
the three rows as not measured. signoff adds the bench name to each printed figure itself, so
the script prints setup_slack_ns, hold_slack_ns and route_violations.

9.5 Unknown test of a part-select in Icarus
-------------------------------------------

In Icarus 13, $isunknown of an indexed part-select inside a function returned 1 for a known value,
so the reset test counted known outputs as unknown. The testbench copies the value into a
variable first.

9.6 Step collapse in the capture sweep
--------------------------------------

With the capture deck's solver, five of the twenty sweep runs at ss, ff, sf and fs stopped with
"timestep too small" (signoff sim of benches/sweep.toml on commit 24b1f66): both phase runs at ss
at 222.0 ns, the successive-count run at ss at 29.7 ns and at ff at 180.8 ns, and the
simultaneous run at fs at 201.5 ns. The sweep runs outside CI, so its decks take the offset deck's
relative tolerance of 5e-4 (commit adf0040), which carried four of them through. The
successive-count run at ss stopped again at 29.7 ns on the VDDP ramp, as the arm deck had with
rshunt, and runs through with 10 aF from every node to ground in place of rshunt (commit
0f9c19a), in 16.2 CPU minutes.

9.7 Step collapse in the sequence run at ss
-------------------------------------------

In the .ci/run of commit 0f9c19a, the first with the CAL switch gates joined on poly and the longer
CAL dummy, the sequence run at ss stopped at 29.7 ns on the VDDP ramp with "timestep too small", at
the time where the successive-count sweep run at ss had stopped, and the four wake rows judged on it
went unmeasured; every other run of that CI run ran through. On the same deck and extracted netlist,
run by hand in ngspice, 10 aF from every node to ground in place of rshunt stopped at 28 ns with the
default tolerance and ran through with a relative tolerance of 5e-4, at ss and at ff. The sequence
deck takes those options. They make it slower: 14.2 minutes at ss and 15.0 at ff in the CI run of
c91b0b8, against 11.2 at ff without them in the CI run of 0f9c19a. At ff they move READY by
0.005 ns and the VDDP release level by 0.001 %.
