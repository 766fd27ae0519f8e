==================
Dongram datasheet
==================

1. Description
==============

Dongram is a 16-word by 8-bit time-stamp capture SRAM macro on IHP SG13G2 for a heterodyne
wavefront-sensing imager. An outside 8-bit Gray counter runs at 100 MHz and reaches every column
through the write drivers. When a word's event input rises, that word's one-shot pulses its write
wordline and the word stores the count on the bus. A separate read port returns any word in binary
through StrongARM sense latches and a Gray-to-binary XOR tree. Between frames the periphery is
powered down while the array keeps its data, and at each wake-up a binary search trims the eight
sense latches against a resistor ladder before READY rises.

The macro is specified from 1.08 to 1.32 V and from -20 to 85 C. The array runs from VDD at all
times and the periphery from VDDP, which a thick-oxide PMOS header switches from VDD.

2. Pins
=======

The pins are listed in the following table.

============== ====== ================================================================================
Pin            Dir    Function
============== ====== ================================================================================
VDD, VSS       supply 1.08 to 1.32 V. The array and the sequencer are always on
EN             in     High wakes the macro, low powers the periphery down (section 3.4). EN must rise
                      only once VDD is within 1.08 to 1.32 V
RCLK           in     Read clock, at most 50 MHz. Every rising edge after READY reads RADDR. It also
                      clocks the wake-up search and must run during wake-up
RADDR[3:0]     in     Read address (A0 to A3 in the netlist), set up 1 ns before RCLK rises and held
                      3 ns after
EVT[15:0]      in     Event of each word, captured on its rising edge while READY is high. High and
                      low for at least 2 ns
G[7:0]         in     Gray counter bus, one bit changing per count
Q[7:0]         out    Binary data of the last read, held until the next read. Low from EN falling
                      until the first read after READY
READY          out    High once the trim is done. Low from EN falling
============== ====== ================================================================================

3. Operation
============

3.1 Capture
-----------

An event edge fires the word's one-shot, which opens the write wordline for a pulse of about twice
the longest write time with sixteen words writing at once. The word stores whatever code the write
bitlines carry when the wordline closes. Because the Gray bus changes one bit per count, an event
near a count boundary stores one of the two adjacent counts, and the stored code lies within one
count of the count at the event provided the write closes less than 10 ns after the event. A
one-shot is armed by ARM through a latch that is transparent only while EVT is low, so an edge that
starts armed always finishes, and events before READY are ignored.

EVT is also one of the series devices that hold the write pulse's SB node low, so a falling EVT
ends the pulse shortly after its edge. An EVT high for the 2 ns minimum does not cut the pulse at
any corner: the pulse closes at most 2.24 ns after the event (fs, 1.08 V, 85 C), while a falling
EVT would end it 0.38 ns after its edge there, at 2.38 ns, a margin of 0.14 ns. The margin is
0.37 ns at ff_low (1.08 V, 85 C), 0.44 ns at ss, 1.08 V, -20 C (close 2.03 ns, cut 0.46 ns),
0.48 ns at ss_hot, 0.61 to 0.64 ns at tt and sf, 0.70 ns at ff and ff_wcs and 0.98 ns at ff_cold
(blk_oneshot on schematics, which times the cut on an event
with EVT high for 1 ns; signoff sim of benches/crossings.toml at the five corners and the five crossings,
commit ad94c0b).

3.2 Read
--------

Each RCLK rising edge starts a self-timed read pulse. The precharge turns off, the decoded read
wordline turns on, and a delay chain that copies the cell read stack fires SAE. Each column's
StrongARM latch compares its floating read bitline with one tap of the ladder, chosen by the
column's trim code, and a NOR latch holds the Gray bit. A three-level XOR tree converts the eight
bits to binary, and always-on output gates drive Q.

Q keeps the previous read for a hold time after RCLK rises and is invalid from then until the
access time, because bits of the XOR tree can swing to the other rail and back while the levels
below them settle. The shortest hold is 1.04 ns, at ff, 1.32 V, -20 C, the fastest crossing
(signoff sim of the capture bench on the extracted column at ff with --at temp=-20 on commit
ade7cce); the CI run's
capture bench gives 1.14 ns at ff, 85 C, 1.55 ns at tt, 2.07 ns at sf, 1.99 ns at fs and 2.56 ns
at ss.

A read returns undefined data for a word whose event rises from 3 ns before to 2 ns after the RCLK
edge. The window comes from the write pulse, which closes at most 2.24 ns after the event
(blk_oneshot at fs, 1.08 V, 85 C; 2.03 ns at ss, 1.08 V, -20 C; section 3.1), and the sensing
interval, which ends at SAE at most 1.35 ns after RCLK (blk_rtime at ss, 1.08 V, -20 C), with
0.76 ns of margin on the early side and 0.65 ns on the late side (both block benches on
schematics). The capture bench leaves exactly these reads unchecked.

3.3 Wake-up and trim
--------------------

When EN rises the header turns on and VDDP ramps up. A delay chain that is cleared while EN is low
releases ISO and RESET_N once VDDP has settled, at every corner also after a short EN low pulse. The
trim logic synchronises RESET_N to RCLK and raises CAL on the next falling edge. The ladder runs
from VDDP and has settled within the release delay, so no cycles are spent waiting for it. During
the search every read pulse runs with its read wordline held off, and a CAL switch loads each read
bitline to tap T8 until the pulse opens it, so the latch sees the same kickback and supply droop
as in a read. The first strobe after CAL rises is not counted, because the CAL switches still pull
T8 then. Each of the next four strobes decides one code bit for all eight columns, keeping the bit
when the latch finds the bitline above the selected tap. T8 lies half a step (about 5 mV at tt) above the read
threshold TM, so with no other error a column's trip point would end within half a step of TM.
The measured residuals spread further: over the eight mismatch samples of the CI run (section 8)
the 64 residuals lie from -5.60 to +5.42 mV about a mean of -0.04 mV, with a standard deviation of
2.96 mV and three of them past 5 mV, and on eight further samples the design review found up to
6.09 mV at tt. The rest comes from the difference between the kicks of RBL and TAPIN at the search
strobes, which the read strobe does not repeat exactly (blk_colkick on the extracted column, up to
4.4 mV at tt and 10 mV at ss), from the mismatch of the ladder taps, and from noise, 0.8 to 1.0 mV
rms (section 10.3). All of it stays within the 12 mV of residual_offset. CAL then falls and READY
rises one cycle later. The write bitlines are held still while CAL is high, so the running counter
cannot couple onto the bitlines during the search. A trim is valid for the supply at which it was
made, and a change of supply asks for a new wake-up. This includes power-up. With EN high while
VDD ramps, the search runs below 1.08 V, READY can rise before VDD is in range, and the trim fails
the residual_offset limit at full supply. EN must then be taken low for at least 6.0 ns (section 3.4)
and high again once VDD is in range. Trimmed at 1.08 V and read at 1.32 V, the
worst residual of two mismatch samples at tt is 9.34 and 7.36 mV, and trimmed at 1.32 V and read at 1.08 V
7.53 and 5.03 mV (offset_supply_up and offset_supply_down benches, outside CI, on schematics, signoff sim of commit b3230c1 with two samples and --at vdd=1.08 or 1.32; the same runs on the extracted column stopped at their 45-minute limit while CI ran beside them and have not been repeated).

The wake sequence with RCLK at 50 MHz is given in the following table. The first step runs from EN
rising to RESET_N rising and holds the sleep decision's hold (section 3.4), the VDDP ramp and the
release delay; its length is the full delay of blk_enpulse at the five corners in the CI run
(section 8), 57.8 ns at ff to 83.8 ns at ss. The other steps are cycles of the trim logic.

=========================================== ============== ==========================================
Step                                        Length         Ends when
=========================================== ============== ==========================================
Decision hold, VDDP ramp and release delay  58 to 84 ns    ISO falls and RESET_N rises
Reset synchronisation                       2 cycles       The search logic leaves reset
CAL rise                                    half a cycle   CAL rises on the next falling edge
Uncounted strobe                            1 cycle        T8 has settled
Search                                      4 cycles       CAL falls
Bitline restore                             1 cycle        READY rises
=========================================== ============== ==========================================

READY comes 221.8 to 242.9 ns after EN rises over the five corners (the wake run of section 8,
on the extracted column; at ff one RCLK cycle later than the 201.8 ns of the CI run of c91b0b8,
which fits the sleep decision's hold of section 3.4). READY is taken from ARM through a Schmitt trigger in dg_power whose
threshold lies above the trip of the one-shots' arm latches, so when READY rises every one-shot is
already armed. ARM crosses half supply 1.67 ns before READY at ss, 1.36 ns at sf, 0.91 ns at ff
and 0.76 ns at ff, 1.32 V, -20 C, and the earliest event that was captured came 0.96, 0.52, 0.42
and 0.20 ns before READY there (arm bench on the extracted column in the CI run at ss, sf and ff, and signoff sim of the
arm bench at ff with --at temp=-20 on commit ade7cce; events stepped in 0.5 ns steps from about
4.4 ns before to 3 ns after READY). An event up to that lead before READY may therefore already be
captured, earlier ones are ignored, and every event after READY is captured.

The following plot shows a wake-up at tt from the wake run of section 8: EN, VDDP, ISO, RESET_N
and READY, each offset for clarity (measure/plots.py).

.. image:: wake_up.png
   :width: 70 %

3.4 Power-down
--------------

When EN falls, ARM, READY and Q fall at once, so no new write starts. ISO rises later, after the
sleep delay of dg_power, which outlasts the longest write pulse, and clamps the write wordlines and
resets the trim logic. The header then opens and VDDP discharges to VSS. The array keeps its data
from VDD. The sequence bench checks the order with an event 0.5 ns before EN falls (wake_event
row).

The sleep decision is a Schmitt trigger on the sleep ramp, which charges through a resistor while
EN is low, so every EN low pulse has one of two outcomes. A pulse up to the longest kept width
leaves the wake state as it was: READY, ARM and Q are low while EN is low and return when EN
rises, Q with the last read, and the trim codes, the stored words and a search in progress are
kept. A pulse from the shortest restarting width on powers the periphery down and restarts the
full release delay and the whole wake-up. Once taken, the decision holds after EN rises until the
ramp has discharged through the lower threshold, which outlasts the clearing of the release
ramp, so no pulse leaves the release part-way. The following table gives both widths at the five
corners (blk_enpulse on schematics in the CI run, EN low pulses of 1 to 25 ns, 0.1 ns apart from 4 to
6.5 ns).
No pulse had another outcome, no release came with VDDP under 95 % of VDD, and RESET_N and ISO
never dwelt between 10 and 90 % of VDD for longer than twice their own edge (en_pulse_outcomes
row).

======= ======================= ========================= ==========================
Corner  Longest pulse kept, ns  Shortest restarting, ns   Full delay, EN to RESET_N
======= ======================= ========================= ==========================
ff      4.2                     4.3                       57.8 ns
tt      5.3                     5.4                       67.9 ns
fs      5.2                     5.3                       70.0 ns
sf      5.8                     5.9                       73.6 ns
ss      5.9                     6.0                       83.8 ns
======= ======================= ========================= ==========================

An EN low pulse of up to 4.2 ns is therefore kept at every corner, and one of 6.0 ns or more
restarts the wake-up at every corner; between the two the outcome depends on the corner, but it is
always one of the two. RESET_N reaches the search only through its reset synchroniser.
RCLK is not gated at EN. A read pulse still fires at an RCLK edge within the sleep delay after EN
falls, which is harmless because the output gates hold Q low, and no strobe of the search is ever
skipped. The sequence bench runs EN low pulses of 2 ns across a strobe of the search and of 4 ns
across an RCLK edge after READY, and checks the codes, the stored words and Q around both.

4. Timing
=========

The following table gives the timing that the macro is designed and checked to. Measured figures
are in the results table of the README, each with the run that made it.

==================================================== ================ =================
Parameter                                            Value            Checked by
==================================================== ================ =================
RCLK frequency                                       10 to 50 MHz     macro benches, logic bench
RCLK to valid Q (ss, 1.08 V, -20 and 85 C)           at most 4 ns     read bench
Q hold after RCLK rising                             at least 1.04 ns capture bench
RADDR setup to RCLK rising                           at least 1 ns    every macro bench
RADDR hold after RCLK rising                         at least 3 ns    every macro bench
EVT high, EVT low                                    at least 2 ns    blk_oneshot
Stored code against the count at the event           within 1 count   capture bench
Read of a word, event 3 ns before to 2 ns after RCLK undefined        capture bench
EN rising to READY                                   at most 1 us     wake bench
==================================================== ================ =================

The lowest RCLK frequency follows from the wake-up. The search takes up to 8.5 cycles after the
release delay, so READY comes within 1 us of EN down to about 10 MHz, where the logic bench runs
its slowest wake-ups.

A read clock of 100 MHz is not offered. A trial at ss with RCLK at 100 MHz throughout, on a
scratch copy of the decks, gave a read access of 3.017 ns with no wrong read and
READY about 85 ns sooner, so the read path itself would fit a 10 ns period. A datasheet mode would
need every bench that wakes up or reads back to run again at 100 MHz at every corner, the flow
timed at 10 ns, where D arriving up to 4 ns after RCLK and outputs due 4 ns before the next edge
(section 12) would leave the search logic 2 ns, the logic bench's fastest clock and the model; those runs would add to the run-minutes that
this release has to cut (section 7), so the macro stays specified from 10 to 50 MHz.

The following plot gives the read access at each corner and temperature of the CI run: the read
bench at ss at both temperature ends, and the model bench's reference run on the extracted column
and its model at the temperature of each corner (measure/plots.py). The red line is the 4 ns limit.

.. image:: read_access.png
   :width: 70 %

5. Area
=======

The column slice dg_column is drawn by layout/dg_column.py from the kit's PCells and is 10.90 by
75.50 um, 822.95 um2 (signoff run of signoff/dg_column.toml in the CI run of section 8, DRC clean
and LVS matched). From the
bottom it holds the tap selector, the sense latch with its CAL switch and the precharge device, the
sixteen cells and the write driver. Word lines, tap lines and the read controls cross the slice on
Metal3, so eight slices abut side by side, which a DRC run of eight abutted slices showed clean
(a scratch configuration outside CI, run on the slice of this datasheet).
The latch input pair is drawn in ABBA order with a dummy at each end, and RBL runs on Metal2
between VSS and VDD shields that separate it from WBL, WBLB and the next slice. The picture below
is drawn by layout/plot.py from the drawing of commit a01422a, the one in the CI run.

.. image:: dg_column.png
   :width: 100 %

The rest of the macro is not drawn. The following table gives an estimate of its area from the
device lists of the blocks at the drawn pitch, and for the trim logic from its cells as the OpenROAD
flow placed them (3,896 um2 after repair in the flow bench of the CI run, section 12) at 60 %
utilisation inside the macro, so the macro figure is an estimate, not a layout. The flow's own 130.6
by 130.6 um die holds the platform's power ring, which the macro would not repeat.

=========================================== ============
Part                                        Area, um2
=========================================== ============
Eight column slices, drawn (87.2 x 75.5 um)  6,584
Sixteen one-shots                           about 720
Read decoder                                about 400
Read timing                                 about 250
Ladder                                      about 650
Gray-to-binary converter                    about 450
Power switch, mostly the 30 pF decap        about 4,400
Trim logic, placed cells at 60 %            about 6,500
Routing between the blocks, about 15 %      about 3,000
Macro, estimate (about 150 by 155 um)       about 23,000
=========================================== ============

6. Blocks
=========

Each block is one subcircuit in blocks/. The following table gives the blocks with their device
counts. The levels and currents in it are design values of the schematics, not measurements.

=========== ===== ======= ==========================================================================
Block       Count Devices Topology
=========== ===== ======= ==========================================================================
dg_cell     128   8       6T core written through WBL and WBLB, two-NMOS read stack gated by RWL and Q
dg_wdrv     8     8       CAL-gated input NOR and two inverters, sized for sixteen cells at once
dg_oneshot  16    30      Edge detector with a long-channel delay, regenerative arm latch, ISO clamp
dg_rdec     1     112     Predecoders with RWLEN, sixteen NOR2 wordline drivers
dg_pre      8     1       PMOS precharge from VPRE, equal to the CAL switch
dg_sa       8     28      StrongARM latch, tap sample switch, balancing gate, SR latch, CAL switch
dg_tapsel   8     30      Four-level PMOS tree, taps within 300 mV of VDDP
dg_ladder   1     17      rppd string, 10 mV taps at 1.2 V, about 30 uA
dg_g2b      1     138     Sklansky prefix tree of twelve XORs, three levels, inputs held low by ISO
dg_rtime    1     42      RCLK gated by CAL or READY, replica-timed SAE and pulse end
dg_power    1     104     Header, 30 pF decap, Schmitt sleep decision, release chain, READY, gates
dg_trim     1     RTL     Reset synchroniser and search, co-simulated with 67 kit inverter outputs
=========== ===== ======= ==========================================================================

The devices were counted from the netlists in blocks/. The whole macro holds 2433 MOS devices in
the blocks of the table, 67 kit inverter cells between dg_trim and the analog blocks, 19 rppd
resistors (17 in the ladder, 2 in the release chain) and one cap_cmim capacitor.

7. Benches
==========

Every macro bench is a plain ngspice deck written by benches/gen_benches.py and measured by a Python
script in measure/. Every one simulates the column slice extracted from its drawing and every other
block from its schematic, one thread a run, with one solver set: Gear steps, a truncation
tolerance of 1, a relative tolerance of 5e-4, 10 aF from every node to ground and steps of at
most 1 ns. The wake deck alone adds KLU, without which its run at fs stopped at a search strobe
(design failures 6.9). blk_enpulse and the model bench's decks take the same set. The command
benches model, logic and flow are Python scripts in benches/cmd/.

The following table gives each bench of the CI run (section 8) with its corners and the minutes of
each run, from the time its command file was written to the last change of its log
(measure/bench_times.py on the run's output folders). Up to eight runs ran at once on eight
cores, and the model bench runs up to four ngspice runs of its own at once, so a run's minutes
are its wall time and lie at or above its CPU time; for the model bench the table also gives the
CPU minutes that it prints itself.

================= ======================= ===== ============= ====== ==========================================
Bench             Corners                 Runs  Minutes a run In all Checks
================= ======================= ===== ============= ====== ==========================================
capture           tt, ss, ff, sf, fs      5     13.1 to 14.6  70.2   Sixteen captures across a count boundary
                                                                     with reads running, then a read-back of
                                                                     every word
offset            tt, 8 mismatch samples  8     8.4 to 9.1    69.1   The real search with G counting, then each
                                                                     column's trip point in eight reads
model             tt, ss, ff, sf, fs      5     5.1 to 16.2   49.7   Block runs for the model's parameters, the
                                                                     model in Icarus and a reference read run
                                                                     (section 10); 4.0 to 14.6 CPU minutes
sequence          ss, ff                  2     16.5 to 16.7  33.3   Two wake-ups, EN low for 2, 4, 20, 50 and
                                                                     150 ns, events during the searches and
                                                                     0.5 ns before EN falls
pattern           tt, sf                  2     16.2 to 16.6  32.8   One-hot and one-cold Gray codes in every
                                                                     column
wake              tt, ss, ff, sf, fs      5     2.8 to 4.5    19.4   EN rising to READY, the codes, a stored
                                                                     pattern and Q low until the first read
power             tt                      1     15.2          15.2   Reads at 50 MHz with one capture a word
read              ss at -20 and 85 C      2     6.7 to 7.6    14.3   Eight reads that move every Q bit both ways
blk_rtime         tt, ss, ff, sf, fs      5     1.3 to 1.9    8.4    RCLK to SAE of dg_rtime (sense_enable row)
arm               ss, ff, sf              3     2.4 to 2.7    7.6    Events stepped across READY in 0.5 ns
                                                                     steps, then sixteen events at once
blk_enpulse       tt, ss, ff, sf, fs      5     0.9 to 1.4    5.5    EN low pulses of 1 to 25 ns on dg_power
column            tt, ss, ff, sf, fs      5     0.5 to 0.6    2.8    dg_column.toml: a pattern through the
                                                                     extracted column's driver, latch and tap
                                                                     selector
flow              its own slow and fast   1     1.3           1.3    dg_trim through the OpenROAD flow on two
                                                                     threads (section 12)
blk_g2b           tt, ss, ff, sf, fs      5     0.1           0.6    Every Gray code through the converter, kit
                                                                     gates driving and loading it
pdown             ff                      1     0.4           0.4    Asleep from the start with a stored pattern
logic             none (Icarus)           1     under 0.1     0.0    The logic bench and the reset test of
                                                                     dg_trim
planted faults    the faulted rows'       15    up to 4.3     12.9   blk_rtime at five corners, blk_g2b at five,
                  corners                                            the logic bench, the drawn column's LVS,
                                                                     and signoff's own steps
================= ======================= ===== ============= ====== ==========================================

The runs took 343.4 minutes in all (340.6 for dongram.toml and 2.8 for dg_column.toml). The whole
CI run, with the Python tests, the drawing, DRC, LVS and extraction, took 49.6 minutes of wall time
and 322.2 minutes of user CPU time on a clean clone on eight cores, against the plan's 140
run-minutes and 30 minutes (ci_time, which stays in the pending list with its attempts and the
floor that the rows' own reads set). The wake run at fs stopped there at 221.4 ns with "timestep
too small", so that CI run ended SIGNOFF FAIL on wake_up, which lost its fs run (every other row
was met and the four planted faults were caught); the wake deck then took KLU, and its signoff sim
at all five corners on commit ade7cce is the wake run of section 8. The .ci/run of commit 6a36856,
which holds the decks of ade7cce and the documents before their last figures, ran on a clean clone
with an empty HOME with no other work on the machine: every row met, wake_up 242.884 ns at ss,
every other figure as in the CI run to the printed digit, the four planted faults caught and
SIGNOFF PASS for both configurations, in 46.7 minutes of wall time, 302.2 minutes of user CPU time
and 307.6 run-minutes (capture 12.4 to 14.1 minutes a run, offset 7.9 to 8.2, sequence 16.4 to
16.5, pattern 13.8 to 14.1, power 12.7, read 6.5 to 7.6, wake 2.5 to 3.3, model 3.7 to 13.5).
The .ci/run of commit 7c0a5e6, whose decks differ from those of 6a36856 only in a comment of the
blk_enpulse deck, ran the same way: SIGNOFF PASS for both configurations, 230 Python tests passed,
the four planted faults caught, and every row's figures the same as in the README's results table
to the printed digit (signoff's report, and the offset runs' logs for offset_before_trim), in 51.5
minutes of wall time, 350.7 minutes of user CPU time and 355.5 run-minutes (capture 15.7 to 17.5
minutes a run, offset 9.2 to 10.3, sequence 15.5 to 16.2, pattern 14.4 to 15.1, power 14.5, read
7.8 to 9.0, wake 3.7 to 3.9, model 4.3 to 15.9).

Against the CI run of commit c91b0b8 (about 250 run-minutes with the old solver sets, 41.6
minutes of wall time) the one solver set costs time: capture took 13.1 to 14.6 minutes a run
against 11.2 to 12.4, pattern 16.2 to 16.6 against 11.3 to 11.6, power 15.2 against 10.4 and the
model bench 4.0 to 14.6 CPU minutes against 2.2 to 3.2, while the offset samples took about as
long (8.4 to 9.1 against 8.2 to 8.6) and wake, read and arm moved by under a minute a run. The
blk_enpulse bench and the 1 ns steps are new in this run.

8. Results
==========

The figures of every row are in the results table of the README. They come from the CI run:
.ci/run of commit ad94c0b in a clean clone with an empty HOME on 2026-12-22, with the column
extracted from its drawing in every macro run. Its last line was SIGNOFF FAIL, because the wake
run at fs stopped with "timestep too small" and wake_up lost a corner; every other row was met
and the four planted faults were caught. The wake figures come from the wake run: signoff sim of
the wake bench at the five corners on commit ade7cce, which adds KLU to the wake deck and changes
nothing else. The main figures are a read access of 3.036 ns at ss (limit 4 ns), READY 242.9 ns
after EN at ss (limit 1000 ns), a worst residual trip-point error of 3.41 to 5.60 mV over eight
mismatch samples at tt (limit 12 mV), 159.0 nA asleep at ff (limit 400 nA) and 135.0 uW active at
tt (limit 450 uW). The model agrees with the transistors within 0.9 to 1.9 % at every corner
(section 10), the trim logic passes its bench, reset test and flow (section 12), and the capture
sweep outside CI is in section 11. Design review R10, a trim at one supply used at the other, is
in section 3.3.

The following plot gives, for every column of the eight mismatch samples of the CI run, the latch
offset (trip point less its tap at the middle code) and the residual after the search (trip point
less TM), from measure/plots.py. The 64 residuals are centred at -0.04 mV and lie from -5.60 to
+5.42 mV, within one tap step (section 3.3).

.. image:: offset_trim.png
   :width: 70 %

9. Crossings
============

Each block's shortest bench was run once where the supply, temperature and passive ranges cross,
outside CI: signoff sim of benches/crossings.toml with the block benches and the column bench at
the six corners below, on the sources of commit 87399aa (the same blocks and block benches as
92ce2a8), 2026-12-21. The block benches run on
schematics and the column bench on the extracted column. No block failed, so no crossing is kept
as a row (design review R20).

======== ======= ====== ======= =============== =========================================
Crossing MOS     VDD    Temp    rppd and MIM    Crosses
======== ======= ====== ======= =============== =========================================
ss       ss      1.08 V -20 C   wcs             slow and cold, the ss corner of the limits
ss_hot   ss      1.32 V 85 C    wcs             slow transistors at the high supply, hot
ff_low   ff      1.08 V 85 C    bcs             fast transistors at the low supply, hot
ff_cold  ff      1.32 V -20 C   bcs             fast transistors at the high supply, cold
ff_wcs   ff      1.32 V 85 C    wcs             passives against transistors
ss_bcs   ss      1.08 V -20 C   bcs             passives against transistors
======== ======= ====== ======= =============== =========================================

The following table gives each bench's figures at the crossings, the worst of a bench's
sub-figures where it prints several.

.. list-table::
   :header-rows: 1
   :widths: 12 30 9 9 9 9 9 9

   * - Bench
     - Figure
     - ss
     - ss_hot
     - ff_low
     - ff_cold
     - ff_wcs
     - ss_bcs
   * - blk_write
     - WBL low level, sixteen cells, mV (budget 100)
     - 58.5
     - 76.5
     - 80.9
     - 87.0
     - 94.3
     - 58.5
   * - blk_write
     - write errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - blk_oneshot
     - write pulse, ns
     - 1.619
     - 1.568
     - 1.652
     - 0.995
     - 1.318
     - 1.619
   * - blk_oneshot
     - event to wordline closed, ns
     - 2.028
     - 1.825
     - 1.920
     - 1.176
     - 1.508
     - 2.028
   * - blk_oneshot
     - margin of a 2 ns EVT over the close, ns
     - 0.436
     - 0.479
     - 0.369
     - 0.983
     - 0.702
     - 0.436
   * - blk_cellleak
     - cell leakage asleep, nA
     - 0.0012
     - 0.0168
     - 0.9030
     - 0.0391
     - 1.0361
     - 0.0012
   * - blk_rdec
     - decode, ns
     - 0.181
     - 0.122
     - 0.123
     - 0.089
     - 0.089
     - 0.181
   * - blk_rdec
     - other read wordlines, mV
     - 12.4
     - 18.3
     - 18.1
     - 18.6
     - 21.2
     - 12.4
   * - blk_g2b
     - conversion, ns (budget 0.85)
     - 0.733
     - 0.480
     - 0.460
     - 0.314
     - 0.336
     - 0.733
   * - blk_g2b
     - wrong codes
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - blk_sense
     - SAE slack, ns
     - 0.612
     - 0.363
     - 0.379
     - 0.252
     - 0.270
     - 0.612
   * - blk_saoffset
     - fixed latch offset, mV (trimmed)
     - 14.1
     - 19.2
     - 20.4
     - 27.3
     - 26.2
     - 14.1
   * - blk_ladder
     - tap step, mV
     - 8.99
     - 10.94
     - 9.02
     - 11.09
     - 10.94
     - 9.07
   * - blk_ladder
     - ladder current, uA
     - 24.7
     - 29.7
     - 29.6
     - 36.8
     - 29.7
     - 30.1
   * - blk_rtime
     - RCLK to SAE, ns
     - 1.352
     - 0.835
     - 0.850
     - 0.564
     - 0.603
     - 1.352
   * - blk_power
     - release delay, ns
     - 84.7
     - 82.4
     - 62.6
     - 52.6
     - 78.2
     - 64.3
   * - blk_power
     - control leakage asleep, nA
     - 0.15
     - 1.67
     - 20.14
     - 6.51
     - 29.39
     - 0.15
   * - blk_trim
     - search failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - blk_kick
     - search kick difference, mV
     - 4.2 to 7.4
     - 2.3 to 7.3
     - -4.8 to -1.4
     - -13.4 to -9.0
     - -9.5 to -4.5
     - 4.2 to 7.5
   * - blk_kick
     - output crossings a strobe
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - column
     - bit errors, extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

dg_power (its sleep decision) and dg_g2b (its ISO clamps) changed after that run, so their rows
come from signoff sim of benches/crossings.toml with blk_power and blk_g2b on commit ade7cce, and
the EVT margin row of blk_oneshot from the same on commit ad94c0b (section 3.1); the other rows
are those of the run of 87399aa. blk_saoffset gives the latch's fixed offset with the tap input held by a source, which
the trim takes out; blk_kick is the schematic latch with the RBL wire raised to the drawn load.

10. Model
=========

model/dongram_model.sv is a real-number SystemVerilog model of the macro for Icarus Verilog
(``iverilog -g2012``), with the pins of section 2. It runs the real search logic rtl/dg_trim.sv
against the ladder and latch models dg_ladder_model and dg_latch_model, and takes its timing from
a parameter file that the model bench writes at each corner from block runs on the extracted
column (section 10.2).

10.1 Behaviour
--------------

A read starts at an RCLK edge while READY or CAL is high. SAE follows the edge after the replica
delay, and each latch compares its bitline with its selected tap at the SAE edge. The bitline of a
stored 1 lies dv_one below T8 at SAE and that of a stored 0 lies dv_zero above it, as measured from
the selected tap on the extracted column. D follows the decision after the regeneration time, and
Q follows D through the converter and the output gates, so the read access is

    access = t_rclk_sae + t0 + tau ln(VDD / dV) + t_sr + t_g2b + t_out

with dV the bitline's distance from the selected tap at SAE. A bit whose dV is below the offset
budget (12 mV, the limit of the residual_offset row) is X, and so is every bit of a read whose
word's event rose from 3 ns before to 2 ns after the RCLK edge (section 3.2). Only bits whose D
changes move Q, as in the macro.

A word's event stores the Gray bus as it stands when the write wordline closes, write_latency after
the event edge, and only while READY is high. RESET_N rises release after EN rises, after which
dg_trim runs its cycles of section 3.3. During the search every bitline sits at T8, and each latch
trips at tap(code) + offset plus the seeded noise term. Q is low while EN, RESET_N or QEN is low.

The parameter file holds one ``name value`` line for each parameter of the following table, with
the unit in the name, and comment lines starting with ``#``. A missing, repeated, unknown or
garbled line stops the model with a fatal error. The testbench options ``+offset_sigma_mv=S``
(every wake-up draws a new mismatch sample of the eight latch offsets) and ``+noise_off`` serve
the statistical runs.

10.2 Parameters
---------------

The model bench (``benches/cmd/model.py``, the command bench ``model`` of signoff/dongram.toml)
simulates four decks at the corner that signoff gives it, on the cells and models of
$SIGNOFF_NETLIST and $SIGNOFF_HEADER, and writes the parameter file from them as the following
table gives.

==================== ========================================================================
Parameter            Block run
==================== ========================================================================
t_rclk_sae_ns        timing deck: dg_rtime, dg_rdec, dg_ladder and eight extracted columns at code
                     8, RCLK to SAE, slowest of two reads
dv_one_mv            timing deck: selected tap less RBL at SAE, smallest over the columns, word of 1s
dv_zero_mv           timing deck: RBL less selected tap at SAE, smallest over the columns, word of 0s
write_latency_ns     timing deck: dg_oneshot on word 0 of the eight columns, event to wordline closed
t0_ns, tau_ns        latch deck: one extracted column with dg_rtime, RBL set 25 to 320 mV either
                     side of T8, SAE to the first latch output, fitted with offset_mv
offset_mv            latch deck: the offset of the same fit, latch trip less selected tap
t_sr_ns              latch deck: latch output to D, slowest strobe
release_ns           output deck: dg_power waking from EN, EN to RESET_N
t_g2b_ns, t_out_ns   output deck: dg_g2b between Gray codes on D, D to B and B to Q into 10 fF
noise_mv             noise decks: noise of TAPIN, RBL and the latch itself, added (section 10.3)
vdd_v                the corner's supply
offset_budget_mv     12, the limit of the residual_offset row
==================== ========================================================================

The bench then runs the model's testbench (model/tb_model.sv: a wake-up, the reads of the
reference, a capture at a count boundary and a read inside the undefined window) and a reference
deck of the whole read path on the extracted columns: dg_core and dg_power awake from their
operating point, every column held at code 8 and no wake-up, with the reads 0xAA, 0x55, 0x00 and
0xAA. The first read of each only sets the latches. The bench prints model.access_ns,
model.reference_access_ns and model.access_error_pct, the absolute difference as a share of the
reference, which the model_agreement row holds within 15 % at every corner.

10.3 Noise estimate
-------------------

ngspice has no periodic noise analysis, so noise_mv is an estimate, made of three terms that add
as independent and enter each latch's trip point as a seeded Gaussian term. The figures of this
section come from the model bench of the CI run of section 8, on the extracted column.

- Tap and bitline. The noise deck takes one extracted column at code 8 in reset, with the tap
  sample switch and the precharge conducting, and integrates the noise of TAPIN and of RBL from
  10 MHz to 100 GHz in a .noise run without KLU. Slower noise stays through a read as an offset.
  The same deck checks that the rppd resistors make noise: the ladder alone gives at 1 MHz the
  thermal density of its own output resistance, within a factor of 2 (1.00 of it at tt).
- The latch itself. A second deck holds the latch of the same column in the integration phase of
  a decision: SAE high, both inputs at T8 from ideal sources, both outputs at VDDP as at the start
  of a decision, and the drains of the input pair 0.2 V below VDDP, part way down their fall of
  about one threshold before the cross-coupled pair conducts. A transresistance reads each drain
  current, and .noise gives the density of their difference referred to TAPIN: 7.6 nV/sqrt(Hz)
  at tt with 70 uA in each side, as 4kT gamma / gm of the two input devices predicts. A decision
  that integrates over a window T weighs this density by sinc^2(pi f T); the bench takes T as the
  latch fit's t0, which gives 0.34 mV rms at tt. The regeneration phase adds the noise of the
  cross-coupled pair divided by the gain of the integration, which the estimate leaves out.

10.4 Results
------------

The following table gives the model bench at each corner in the CI run, with the column extracted
from its drawing. The model is 0.9 to 1.9 % slower than the transistors, within the 15 % of
model_agreement at every corner, and the reference at ss agrees with the read bench's 3.022 and
3.036 ns. The latch fit leaves 2.0 to 12.8 ps rms over its eight strobes, and the latch offset at
code 8 is -7.1 to -15.4 mV. The bitline of a stored 1 has fallen far below its tap by SAE, so the
slowest bits are those that read a 0. The latch's own noise is 0.30 to 0.42 mV of the 0.82 to
1.00 mV noise term. The CPU minutes are those of the bench's own ngspice and Icarus runs; with the
one solver set of section 7 they are 4.0 to 14.6 against 2.2 to 3.2 with the earlier sets, and
the errors are smaller than the 2.3 to 4.0 % of that run.

====== ========= ========= ====== ======= ====== ====== ====== ====== ======= ====== =======
Corner Model, ns Reference Error  RCLK to t0, ns tau,   dV 1,  dV 0,  Latch   Noise, CPU
                 ns               SAE, ns        ps     mV     mV     noise,  mV     minutes
                                                                      mV
====== ========= ========= ====== ======= ====== ====== ====== ====== ======= ====== =======
tt     1.894     1.866     1.52 % 0.827   0.242  29.6   609.0  188.5  0.35    0.90   9.55
ss     3.046     3.017     0.96 % 1.363   0.359  65.5   556.0  174.8  0.30    0.82   14.59
ff     1.392     1.366     1.93 % 0.609   0.183  26.6   676.8  203.6  0.42    1.00   4.28
sf     2.446     2.425     0.87 % 1.127   0.309  40.6   570.9  172.9  0.31    0.83   4.04
fs     2.424     2.387     1.53 % 1.038   0.311  43.4   557.3  168.0  0.38    1.00   9.98
====== ========= ========= ====== ======= ====== ====== ====== ====== ======= ====== =======

10.5 Planted fault
------------------

The fault tests/faults/rtime_replica_cap.patch draws the sense-enable replica capacitor of
dg_rtime 4 um long in place of 1.5 um. model_agreement cannot catch it, because the model takes
its RCLK-to-SAE parameter from the same dg_rtime and both slow down together (design review R16).
The project row sense_enable holds RCLK to SAE of blk_rtime within 2 ns, the late end of the
undefined read window of section 3.2, and catches it. With the patch applied to a copy
of commit 275d682, the model bench at ss moves t_rclk_sae from 1.380 to 2.659 ns and the model's
access from 3.096 to 4.378 ns, past the 4 ns of read_access as well. The reference deck of that
run stopped at its second read with "timestep too small" on a cell's read stack node, so no
error figure came from it. blk_rtime of the same copy gives 2.636 ns at ss, and sense_enable
misses its 2 ns. Without the patch blk_rtime gives 0.820 ns at tt, 1.352 ns at ss, 0.603 ns at
ff, 1.118 ns at sf and 1.027 ns at fs (signoff sim of commit 275d682), so the row is met. In the
CI run, signoff's faults check planted the patch in a copy and ran the row at every corner:
sense_enable gave 1.134 to 2.636 ns and missed its 2 ns at two corners, ss worst.

10.6 Long records
-----------------

``make model-records`` runs the model at tt from model/parameters_tt.txt, the parameter file of
the tt model run of the earlier CI run of commit c91b0b8, and writes model/records/; neither the
file nor the records were rewritten from the CI run of section 8. The residual trip-point error is taken
over 1000 wake-ups with the noise term on, each a new sample of the eight latch offsets with a
sigma of 11.13 mV, the standard deviation of the 64 raw trip errors (trip less tap at code 8) of
the eight offset samples of the same run of c91b0b8, whose mean is -14.3 mV (11.12 mV and
-14.30 mV in the CI run of section 8). The worst residual over the
1000 samples is 7.29 mV and the mean of each sample's worst is 4.87 mV, none over 12 mV. The model
knows no kick or search error, so its residuals lie within half a step plus the noise, and over
8000 columns the noise term reaches further than over the 64 columns of the eight transistor
samples of that run, whose worst residuals are 3.39 to 5.60 mV. Events stepped by 50 ps across one
count store the count at the event or the next one, the next one for the 33 of 200 phases that lie
within the write latency of the next G edge.

11. Capture sweep
=================

The capture sweep runs outside CI through ``make sweep``, five runs a corner on the extracted
column, each with reads at 50 MHz throughout and a read-back of all sixteen words. Two runs place
the sixteen events at 32 phases across one count, a 0.3125 ns step centred on the G edge into
count 128. One fires all sixteen events at once in the middle of count 127, one places them at
sixteen successive counts from 127, and one lets every G edge slip 1 ns further from RCLK at each
RCLK period, so the G-to-RCLK phase steps across the count and a half within one run with an
event in every period. measure/sweep.py prints each word's event time, its phase after the last
G edge, the count at the event and the stored code, and measure/sweep_table.py gathers them into
doc/capture_sweep.csv, one row a word and one row for a run that gave no figures, each row with
the commit of its run. measure/aperture.py reads the step of each corner from the table.

The table holds the runs of several signoff sim runs of benches/sweep.toml, which its header
names run by run. The tt runs come from commit 6556801, and the runs at ss, ff, sf and fs from
commit 24b1f66, with the same circuit and decks. Five of those twenty stopped with "timestep too
small" (design failures 9.6) and were run again on decks with a tighter tolerance: both phase
runs at ss, the successive-count run at ff and the simultaneous run at fs on commit adf0040, and
the successive-count run at ss on commit 0f9c19a, whose decks take 10 aF from every node in place
of rshunt. The later commits change the decks' solver options and, in a01422a, the CAL
dummy of the latch and its drawing, which act only on the search at wake-up, not on a capture.

The following plot gives the stored code less the count at the event against the event's phase
in its count, for every word of every run in the table.

.. image:: capture_error.png
   :width: 70 %

Every word of every run stored the count at its event or the next one, and no read during the
captures or in the read-back returned a wrong word. The sixteen simultaneous events stored the
count at the event at every corner, and so did the events at sixteen successive counts and those
at every G-to-RCLK phase.

A word stores the count at its event until the event lies within the sampling delay of the next G
edge, and the next count after that. This aperture is what a time-stamp user sees. The following
table gives, for each corner, the latest phase that stored the count at the event and the earliest
that stored the next one, from the two phase runs. The step lies between them.

======== ======================= ==================================================
Corner   Step of the stored code Events that store the next count
======== ======================= ==================================================
tt       8.28 to 8.59 ns         the last 1.41 to 1.72 ns of a count
ss       7.96 to 8.28 ns         the last 1.72 to 2.04 ns
ff       8.59 to 8.90 ns         the last 1.10 to 1.41 ns
sf       8.28 to 8.59 ns         the last 1.41 to 1.72 ns
fs       7.96 to 8.28 ns         the last 1.72 to 2.04 ns
======== ======================= ==================================================

Over the corners the step lies between 7.96 and 8.90 ns, so the sampling delay after an event is
1.10 to 2.04 ns, an uncertainty of at most 0.94 ns that a user cannot calibrate out, besides the
count's own 10 ns. Within a corner every word stepped between the same two phases, so the spread
over words is below the sweep's 0.31 ns step. The write latency of the model bench at tt in the CI
run of section 8, event to write wordline closed on the schematic one-shot, is 1.69 ns, inside the
tt interval. Every phase run stepped once: no
word stored the count at its event at a phase later than one that stored the next.

12. Trim logic
==============

dg_trim is checked on its own in three ways, besides running in every macro bench through
d_cosim.

The logic bench (tests/rtl/tb_trim_logic.sv, run by the command bench logic) places the RTL
among the model's ladder and eight latches with RBL at T8, as in the search. It runs RCLK at 50
and 10 MHz with the sleep and release delays of section 3.4, a 0.5 mV sweep of the latch offsets
over one step, offsets at both ends of the trim range and past them (saturated codes expected),
30 wake-ups with seeded random offsets of up to 120 mV at 1.08, 1.2 and 1.32 V, with the noise
term off, four wake-ups with 1 mV rms noise where a code may end one off, and EN low pulses of 2
and 20 ns at each strobe of the search and of 4, 20, 50 and 150 ns around READY. It counts wrong
codes, early or missing READY and wrong CAL sequences as logic.failures. The reset test
(tests/rtl/tb_trim_reset.sv) checks every output of dg_trim and of its co-simulation wrapper for
unknown levels after reset, as logic.unknown_outputs.

The flow script benches/cmd/flow.py takes dg_trim through the kit's stock OpenROAD flow (ORFS,
platform ihp-sg13g2): synthesis, a 130.6 by 130.6 um die with the platform's power ring, placement
at 35 % utilisation, a clock tree, repair at the slow and fast Liberty corners and detailed route.
The routed design is extracted with the platform's OpenRCX rules and timed by OpenSTA at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5 % derate. RCLK is constrained at 20 ns,
D arrives 0.5 to 4 ns after RCLK rises, outputs are due 4 ns before the next rise, and RESET_N is
asynchronous. The flow uses two threads.

In the CI run the logic bench judged 872 codes over 104 wake-ups, 131 of them past the upper end
of the trim range and 157 past the lower end, with no wrong code, no READY or CAL error and no
error of the bench itself, so logic.failures is 0 (logic_bench). The reset test found no unknown
output (logic_reset). The flow bench of the same run routed dg_trim with no route or antenna
violation (logic_route) and timed it with a worst setup slack of 4.876 ns at the slow corner and a
worst hold slack of 0.125 ns at the fast one (logic_setup_slack, logic_hold_slack), in 56.9 s
of CPU time and 75.7 s of wall time. The planted fault tests/faults/trim_keep_inverted.patch inverts the keep rule of the
search; signoff's faults check of the CI run planted it in a copy, where logic_bench counted all
872 judged codes as failures.
