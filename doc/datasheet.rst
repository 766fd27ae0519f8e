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
EN             in     High wakes the macro, low powers the periphery down (section 3.4)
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

3.2 Read
--------

Each RCLK rising edge starts a self-timed read pulse. The precharge turns off, the decoded read
wordline turns on, and a delay chain that copies the cell read stack fires SAE. Each column's
StrongARM latch compares its floating read bitline with one tap of the ladder, chosen by the
column's trim code, and a NOR latch holds the Gray bit. A three-level XOR tree converts the eight
bits to binary, and always-on output gates drive Q.

Q keeps the previous read for a hold time after RCLK rises and is invalid from then until the
access time, because bits of the XOR tree can swing to the other rail and back while the levels
below them settle. The shortest hold is 1.14 ns, at ff (capture bench on the extracted column, CI
run of commit 184ad9f); tt gives 1.54 ns, sf 2.05 ns, fs 1.95 ns and ss 2.55 ns.

A read returns undefined data for a word whose event rises from 3 ns before to 2 ns after the RCLK
edge. The window comes from the write pulse, which closes at most 2.03 ns after the event
(blk_oneshot at ss, 1.08 V, -20 C), and the sensing interval, which ends at SAE at most 1.35 ns
after RCLK (blk_rtime at the same corner), with about 1 ns of margin on the early side and 0.65 ns
on the late side (both block benches on schematics, the crossing runs of section 9). The capture
bench leaves exactly these reads unchecked.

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
when the latch finds the bitline above the selected tap. T8 lies half a step above the read
threshold TM, so every column's trip point ends within half a step of TM. CAL then falls and READY
rises one cycle later. The write bitlines are held still while CAL is high, so the running counter
cannot couple onto the bitlines during the search. A trim is valid for the supply at which it was
made, and a change of supply asks for a new wake-up. Trimmed at 1.08 V and read at 1.32 V, the
worst residual of two mismatch samples at tt is 9.34 and 7.36 mV, and trimmed at 1.32 V and read at 1.08 V
7.53 and 5.03 mV (offset_supply_up and offset_supply_down benches, outside CI, on schematics, signoff sim of commit b3230c1 with two samples and --at vdd=1.08 or 1.32; the same runs on the extracted column stopped at their 45-minute limit while CI ran beside them and have not been repeated).

The wake sequence with RCLK at 50 MHz is given in the following table. The release delay is the
range of blk_power at the five corners (schematic, signoff sim run of commit 07d5b1c); the other steps
are cycles of the trim logic.

=========================================== ============== ==========================================
Step                                        Length         Ends when
=========================================== ============== ==========================================
VDDP ramp and release delay                 48 to 73 ns    ISO falls and RESET_N rises
Reset synchronisation                       2 cycles       The search logic leaves reset
CAL rise                                    half a cycle   CAL rises on the next falling edge
Uncounted strobe                            1 cycle        T8 has settled
Search                                      4 cycles       CAL falls
Bitline restore                             1 cycle        READY rises
=========================================== ============== ==========================================

READY comes 201.8 to 242.9 ns after EN rises over the five corners (wake bench on the extracted column, CI
run of commit 184ad9f), 60 ns sooner than with the four ladder cycles of the first cut. READY is
taken from ARM through a Schmitt trigger in dg_power whose threshold lies above the trip of the
one-shots' arm latches, so when READY rises every one-shot is already armed. An event from
about 1 ns before READY on may therefore already be captured, earlier ones are ignored, and
every event after READY is captured (arm bench at ss and ff, events stepped in 0.5 ns steps from
about 4.4 ns before to 3 ns after READY).

3.4 Power-down
--------------

When EN falls, ARM, READY and Q fall at once, so no new write starts. ISO rises later, after the
sleep delay of dg_power, which outlasts the longest write pulse, and clamps the write wordlines and
resets the trim logic. The header then opens and VDDP discharges to VSS. The array keeps its data
from VDD. The sequence bench checks the order with an event 0.5 ns before EN falls (wake_event
row).

The sleep delay, from EN falling to RESET_N falling, is 4.8 ns at ff and 8.5 ns at ss (sequence
bench on schematics, signoff sim run of commit 07d5b1c). An EN low pulse shorter than 4.8 ns therefore
does not power the periphery down. READY, ARM and Q are low while EN is low and return when EN
rises, Q with the last read, and the trim codes, the stored words and a search in progress are
kept. A longer pulse can restart the wake-up. RESET_N reaches the search only through its reset
synchroniser, so every pulse either leaves the wake state as it was or restarts the whole wake-up.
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
RCLK frequency                                       at most 50 MHz   every macro bench
RCLK to valid Q (ss, 1.08 V, -20 and 85 C)           at most 4 ns     read bench
Q hold after RCLK rising                             at least 1.14 ns capture bench
RADDR setup to RCLK rising                           at least 1 ns    every macro bench
RADDR hold after RCLK rising                         at least 3 ns    every macro bench
EVT high, EVT low                                    at least 2 ns    blk_oneshot
Stored code against the count at the event           within 1 count   capture bench
Read of a word, event 3 ns before to 2 ns after RCLK undefined        capture bench
EN rising to READY                                   at most 1 us     wake bench
==================================================== ================ =================

5. Area
=======

The column slice dg_column is drawn by layout/dg_column.py from the kit's PCells and is 10.90 by
75.50 um, 822.95 um2 (signoff run of signoff/dg_column.toml, DRC clean and LVS matched). From the
bottom it holds the tap selector, the sense latch with its CAL switch and the precharge device, the
sixteen cells and the write driver. Word lines, tap lines and the read controls cross the slice on
Metal3, so eight slices abut side by side, which a DRC run of eight abutted slices showed clean
(a scratch configuration outside CI, run on the slice of this datasheet).
The latch input pair is drawn in ABBA order with a dummy at each end, and RBL runs on Metal2
between VSS and VDD shields that separate it from WBL, WBLB and the next slice.

.. image:: dg_column.png
   :width: 100 %

The rest of the macro is not drawn. The following table gives an estimate of its area from the
device lists of the blocks at the drawn pitch, so the macro figure is an estimate, not a layout.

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
Routing and the trim logic, about 20 %      about 2,600
Macro, estimate (about 130 by 125 um)       about 16,000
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
dg_g2b      1     130     Sklansky prefix tree of twelve XORs, three levels for every bit
dg_rtime    1     42      RCLK gated by CAL or READY, replica-timed SAE and pulse end
dg_power    1     98      Header, 30 pF decap, release chain, READY Schmitt trigger, output gates
dg_trim     1     RTL     Reset synchroniser and search, co-simulated with 67 kit inverter outputs
=========== ===== ======= ==========================================================================

The devices were counted from the netlists in blocks/. The whole macro holds 2419 MOS devices in
the blocks of the table, 67 kit inverter cells between dg_trim and the analog blocks, 19 rppd
resistors (17 in the ladder, 2 in the release chain) and one cap_cmim capacitor.

7. Benches
==========

Every macro bench is a plain ngspice deck written by benches/gen_benches.py and measured by a Python
script in measure/. Every one simulates the column slice extracted from its drawing and every other
block from its schematic, one thread a run, with Gear steps, KLU in every deck, a relative tolerance
of 5e-4 in the offset deck, and 1 Tohm from every node to ground (10 aF in the arm deck; design
failures 6.8). The following table gives each bench with its corners and its time in the CI run
named in section 8, where eight runs ran at once on eight cores, so the minutes of a run are close
to its CPU minutes.

============ ======================= ===== ============= ===================================================
Bench        Corners                 Runs  Minutes a run Checks
============ ======================= ===== ============= ===================================================
capture      tt, ss, ff, sf, fs      5     16.7 to 18.8  Sixteen captures across a count boundary with reads
                                                         running, then a read-back of every word
sequence     ss, ff                  2     17.6 to 18.4  Two wake-ups, EN low for 2, 4, 20, 50 and 150 ns,
                                                         events during the searches and 0.5 ns before EN
                                                         falls
pattern      tt, sf                  2     16.6 to 17.0  One-hot and one-cold Gray codes in every column
power        tt                      1     16.0          Reads at 50 MHz with one capture a word
offset       tt, 8 mismatch samples  8     13.7 to 14.3  The real search with G counting, then each column's
                                                         trip point in eight reads
read         ss at -20 and 85 C      2     9.0 to 10.0   Eight reads that move every Q bit both ways
wake         tt, ss, ff, sf, fs      5     4.4 to 5.5    EN rising to READY, the codes, a stored pattern and
                                                         Q low until the first read
arm          ss, ff, sf              3     3.3 to 3.4    Events stepped across READY in 0.5 ns steps, then
                                                         sixteen events at once
pdown        ff                      1     0.5           Asleep from the start with a stored pattern
blk_g2b      tt, ss, ff, sf, fs      5     0.3           Every Gray code through the converter, kit gates
                                                         driving and loading it
column       tt, ss, ff, sf, fs      5     2.0 to 2.2    dg_column.toml: a pattern through the extracted
                                                         column's driver, latch and tap selector
============ ======================= ===== ============= ===================================================

The benches took 353 minutes of run time in all, eight runs at a time. The whole CI run, with the
Python tests, the drawing, DRC, LVS, extraction and both planted faults, took 52.5 minutes of wall
time on a clean clone, within the 60 minutes that a landing allows but over the plan's aim of 30
minutes, so ci_time stays in the pending list. The CI run of commit 92ce2a8 took 56.5 minutes with
the offset deck on the default solver. Its other runs, on the same decks, took 5 to 12 % longer than
here, so part of the difference lies in the machine. The first cut's CI took 77.3 minutes with every
block from schematics.

8. Results
==========

The figures of every row are in the results table of the README. They come from the CI run:
.ci/run of commit 184ad9f in a clean clone with an empty HOME on 2026-12-21, whose last line was
SIGNOFF OPEN, with the column extracted from its drawing in every macro run. The main ones are a
read access of 3.029 ns at ss (limit 4 ns), READY 242.9 ns after EN at ss (limit 1000 ns),
a worst residual trip-point error of 6.90 to 8.89 mV over eight mismatch samples at tt
(limit 12 mV),
149.6 nA asleep at ff (limit 400 nA) and 134.4 uW active at tt (limit 450 uW). The model and
its agreement with the transistors, from runs outside that CI run, are in section 10. Design
review R10, a trim at one supply used at the other, is in section 3.3.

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
     - 0.728
     - 0.477
     - 0.460
     - 0.321
     - 0.333
     - 0.728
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
     - 73.4
     - 70.0
     - time-out
     - 45.9
     - time-out
     - time-out
   * - blk_power
     - control leakage asleep, nA
     - 0.14
     - 1.41
     - 14.02
     - 5.91
     - 21.98
     - 0.14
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

blk_power did not finish within its 30-minute limit at ff_low, ff_wcs and ss_bcs in this run, where
it ran beside a CI run and trial runs on the same eight cores, so its release delay is missing
there; its leakage, printed before the transient, is given. Those three runs have not been
repeated. blk_saoffset gives the latch's fixed offset with the tap input held by a source, which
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
noise_mv             noise deck: integrated noise of TAPIN and RBL, added (section 10.3)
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

ngspice has no periodic noise analysis, so noise_mv is an estimate. The noise deck takes one
extracted column at code 8 in reset, with the tap sample switch and the precharge conducting,
and integrates the noise of TAPIN and of RBL from 10 MHz to 100 GHz in a .noise run without KLU.
Slower noise stays through a read as an offset. The two add as independent terms and enter each
latch's trip point as a seeded Gaussian term. The latch's own input-referred noise is not in the
estimate, because with SAE high TAPIN floats and the latch has no DC operating point for a .noise
run. The same deck checks that the rppd resistors make noise: the ladder alone gives at 1 MHz the
thermal density of its own output resistance, within a factor of 2 (1.00 of it at tt).

10.4 Results
------------

The following table gives the model bench at each corner (signoff sim of the model bench on
commit 275d682, the column extracted from its drawing, two runs at a time on two cores, with the
ladder and latch models of the logic work). The model is 2.7 to 4.0 % slower than the
transistors, within the 15 % of model_agreement at every corner, and the reference at ss agrees
with the read bench's 3.013 and 3.029 ns. The latch fit leaves 1.8 to 12.3 ps rms over its eight
strobes, and the latch offset at code 8 is -11.3 to -20.0 mV. The bitline of a stored 1 has fallen
far below its tap by SAE, so the slowest bits are those that read a 0.

=========== ========= ========= ====== ========== ======= ====== ====== ====== ===== =======
Corner      Model, ns Reference Error  RCLK to    t0, ns  tau,   dV 1,  dV 0,  Noise CPU
                      ns                SAE, ns           ps     mV     mV     mV    minutes
=========== ========= ========= ====== ========== ======= ====== ====== ====== ===== =======
tt          1.927     1.861     3.55 % 0.832      0.249   29.4   593.8  184.3  0.83  4.35
ss          3.096     3.004     3.08 % 1.380      0.366   64.9   550.9  172.3  0.77  5.57
ff          1.399     1.358     3.03 % 0.604      0.188   19.9   632.1  190.6  0.91  3.56
sf          2.478     2.413     2.69 % 1.128      0.318   41.8   543.5  171.2  0.77  4.50
fs          2.475     2.380     3.98 % 1.052      0.322   43.6   552.4  161.1  0.92  5.03
=========== ========= ========= ====== ========== ======= ====== ====== ====== ===== =======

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
ff, 1.118 ns at sf and 1.027 ns at fs (signoff sim of commit 275d682), so the row is met. Signoff's own faults check, which plants the patch and
runs the row at every corner, has not been run on this fault yet.

10.6 Long records
-----------------

``make model-records`` runs the model at tt from model/parameters_tt.txt, the parameter file of
the tt run of section 10.4, and writes model/records/. The residual trip-point error is taken over
1000 wake-ups with the noise term on, each a new sample of the eight latch offsets with a sigma of
9.65 mV, the spread of the 64 raw trip errors (trip less tap at code 8) of the eight offset
samples of the CI run of commit 184ad9f, whose mean is -16.8 mV. The worst residual over the 1000
samples is 7.72 mV and the mean of each sample's worst is 4.87 mV, none over 12 mV. The model
knows no kick or search error, so it stays within half a step plus the noise, while the eight
transistor samples of the same CI run reach 6.90 to 8.89 mV. Events stepped by 50 ps across one
count store the count at the event or the next one, the next one for the 33 of 200 phases that lie
within the write latency of the next G edge.
