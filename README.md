# Dongram

Dongram is a 16-word by 8-bit time-stamp capture SRAM macro on IHP SG13G2. Each word stores a
shared 8-bit Gray count when its pixel's event edge arrives, and a random-access read port returns
the stored count in binary. Only one counter bit moves per count, so an event that lands on a count
boundary stores one of two adjacent codes and errs by at most one count, provided the write closes
within one count (10 ns at 100 MHz). The periphery is power-gated between frames while the array
keeps its data, and at each wake-up the macro trims its eight sense latches against a resistor
ladder before it raises READY. The technique follows the per-pixel Gray counter capture of "A
heterodyne interferometric CMOS 8x8 phase sensor array" (section III, Design and architecture).

Every block is a hand-written SPICE subcircuit on sg13_lv devices (the header and its driver are
thick oxide), the wake-up search is synthesisable SystemVerilog co-simulated in ngspice, and the
benches are plain ngspice decks measured by Python.

```
            G[7:0]                              EVT[15:0]            EN
              |                                     |                 |
        +-----v------+   WBL/WBLB   +---------------v--+        +-----v------+   VDDP
        |  dg_wdrv   |------------->|  16 x 8 dg_cell  |<--WWL--| dg_oneshot |<--ARM/ISO--+
        +------------+              |  (8T, on VDD)    |        +------------+            |
 RADDR ----> dg_rdec ----RWL------->|                  |                            +---v------+
 RCLK  ----> dg_rtime --PRE_N/SAE-->+--------+---------+                            | dg_power |
                 |                           | RBL                                  | header,  |
             dg_ladder --T0..T15--> dg_tapsel --TAP--> dg_sa --D[7:0]--> dg_g2b --B-->| gates    |--> Q[7:0]
                 T8 ------------------------------------^       |                   +----------+--> READY
                                                                +--> dg_trim (RTL) --> CAL, codes, READY
```

## Results

The following table gives every row of the specification and the project's own function rows.
Every figure comes from the CI run: `.ci/run` of commit ad94c0b in a clean clone with an empty HOME
on 2026-12-22, except the wake rows, which come from the wake run: signoff sim of the wake bench at
all five corners on commit ade7cce. In the CI run the wake run at fs stopped with "timestep too
small" at a search strobe, so its last line was SIGNOFF FAIL on wake_up alone; commit ade7cce adds
KLU to the wake deck and changes nothing else, and every other row was met and all four planted
faults were caught in the CI run. The `.ci/run` of commit 6a36856, with these decks,
ended SIGNOFF PASS for both configurations with the same figures (datasheet section 7). The open
items are in `signoff/pending`. In these runs every
macro bench simulates the column slice extracted from its
drawing (dg_column, with its sixteen cells, write driver, precharge, tap selector and latch, and
their wire capacitance) and every other block from its schematic; signoff's own table calls such a
mixed netlist a schematic. For capture, read_access and residual_offset the schematic figure stands
beside it, from signoff sim runs of commit 07d5b1c, before the column was drawn and before the
latch got its tap sample switch. model_agreement compares the real-number model with a read run of
the extracted column at each corner (datasheet section 10). The four planted faults were caught in
the CI run by signoff's faults check: a wrong net in the Gray-to-binary tree (converter_codes), a
latch input finger wired to the wrong side in the drawing (LVS of dg_column), the keep rule of the
trim search inverted (logic_bench) and the SAE replica capacitor drawn too long (sense_enable).

| Row | Figure | Limit | Result, extracted column | Schematic, 07d5b1c | Where | Status |
|---|---|---|---|---|---|---|
| capture_typical | stored code against the count at the event, at tt | at most 1 count | 1 count | 1 count | tt | met |
| capture | the same at every corner, reads running | at most 1 count | 1 count at every corner | 1 count at every corner | tt, ss, ff, sf, fs | met |
| capture_span | first event to last read-back valid | at most 500 ns | 325.81 to 327.56 ns |  | ss worst | met |
| read_access | RCLK to valid binary Q | at most 4 ns | 3.022 and 3.036 ns | 2.900 and 2.908 ns | ss, 1.08 V, -20 and 85 C | met |
| wake_up | EN rising to READY | at most 1000 ns | 221.8 to 242.9 ns (wake run) |  | ss worst | met |
| wake_up_fast (stretch) | EN rising to READY | at most 500 ns | 242.9 ns (wake run) |  | ss worst | met |
| residual_offset | worst trip-point error after trim | at most 12 mV | 3.41 to 5.60 mV, eight samples | 7.39 to 8.29 mV, eight samples | tt, 8 mismatch samples | met |
| offset_before_trim (stretch) | worst trip-point error at the middle code | no limit | 18.2 to 42.2 mV, eight samples |  | tt, 8 mismatch samples | reported |
| power_down | supply current asleep | at most 400 nA | 159.0 nA |  | ff, 1.32 V, 85 C | met |
| power_down_low (stretch) | supply current asleep | at most 250 nA | 159.0 nA |  | ff, 1.32 V, 85 C | met |
| active_power | reads at 50 MHz with captures | at most 450 uW | 135.0 uW (VDDP droop 14.8 mV; sixteen writes at once give up to 28.3 mV, below the table) |  | tt | met |
| capture_reads | reads during the captures returned wrong | at most 0 | 0 |  | every corner | met |
| capture_window | read cycles with a G edge between precharge-off and SAE | at least 90 % | 100 % |  | every corner | met |
| capture_pattern | one-hot and one-cold codes read back wrong | at most 0 | 0 bits |  | tt, sf | met |
| read_data | reads of the read bench returned wrong | at most 0 | 0 |  | ss, -20 and 85 C | met |
| wake_release | VDDP at each release of ISO and RESET_N | at least 95 % | 99.879 to 99.880 % |  | ss, ff (sequence bench) | met |
| wake_retention | stored words read wrong after wake-ups and EN pulses | at most 0 | 0 |  | ss, ff | met |
| wake_event | word captured just before EN falls | at most 1 count | 1 count |  | ss, ff | met |
| wake_q_low | Q high between EN falling and the first read | at most 0 | 0 |  | ss, ff | met |
| en_pulse_outcomes | EN low pulses of 1 to 25 ns with neither outcome, a mid-level RESET_N or ISO, or VDDP under 95 % at a release | at most 0 | 0; kept up to 4.2 to 5.9 ns, restart from 4.3 to 6.0 ns |  | tt, ss, ff, sf, fs (blk_enpulse) | met |
| converter_codes | Gray codes turned into a wrong binary code | at most 0 | 0 |  | every corner (blk_g2b) | met |
| sense_enable | RCLK to SAE of blk_rtime | at most 2 ns | 0.603 to 1.352 ns |  | tt, ss, ff, sf, fs | met |
| power_down_retention | storage nodes off their rail asleep | at most 0 | 0 |  | ff | met |
| arm_order | words written part-way or missed, events from about 5 ns before to 2 ns after READY | at most 0 | 0 (ARM leads READY by 0.91 ns at ff and 1.67 ns at ss) |  | ss, ff | met |
| sixteen_writes | stored code against the count, sixteen words at once | at most 1 count | 0 counts (VDDP droop 21.6 mV) |  | sf | met |
| model_agreement | model read access against extracted transistors | at most 15 % | 0.87 to 1.93 %, model 1.392 to 3.046 ns against 1.366 to 3.017 ns |  | tt, ss, ff, sf, fs | met, model |
| logic_bench | self-checking bench of the search around the model | at most 0 | 0 failures |  | Icarus, RTL with the model's ladder and latches | met |
| logic_reset | outputs unknown after reset in Icarus | at most 0 | 0 |  | Icarus, RTL | met |
| logic_setup_slack | setup slack, slow and fast, 5 % derate | at least 0 ns | 4.876 ns, routed |  | slow (code[3] to its output) | met |
| logic_hold_slack | hold slack, slow and fast, 5 % derate | at least 0 ns | 0.125 ns, routed |  | fast (code[19] to itself) | met |
| logic_route | route and antenna violations | at most 0 | 0 |  | one route | met |

The worst VDDP droop is that of sixteen writes at once: 28.3 mV at ff, 1.32 V, 85 C, 27.1 mV at
ff, 1.32 V, -20 C (signoff sim of the arm bench with --at temp=-20 on commit ade7cce), 21.6 mV at
sf and 22.0 mV at ss, all on the extracted column, against the 14.8 mV of the power bench's reads at tt with one capture a
word. The arm bench's sixteen-write step prints it.

Outside CI, `make sweep` ran the capture sweep on the extracted column at every corner, five runs
a corner: every one of the 400 stored codes lay within one count of the count at its event, and
the stored code steps to the next count 1.10 to 2.04 ns before the count ends over the corners
(`doc/capture_sweep.csv`, which names the run of each row, and datasheet section 11). Those runs
are of earlier commits, before the sleep decision, the converter's ISO clamps and the one solver
set, and have not been repeated.

The trim logic is taken through the kit's stock OpenROAD flow (ORFS with the platform ihp-sg13g2)
by `benches/cmd/flow.py`, the command bench flow, routed and timed at the slow and fast Liberty
corners with a 5 % derate (datasheet section 12). In the CI run it took 56.9 s of CPU time and
75.7 s of wall time on two threads.

The drawn column slice has its own configuration, `signoff/dg_column.toml`, whose locked row
column_pattern writes both levels into all sixteen cells through the column's own driver and reads
each back through its own latch: 0 bit errors at tt, ss, ff, sf and fs. It passes DRC (no
violation) and LVS (195 devices and 66 ports match) in the same CI run, and is
10.90 by 75.50 um, 822.95 um2. The macro's area, about 23,000 um2, is an estimate (datasheet
section 5).

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench
at the corners of `signoff/dongram.limits.toml` and judges each figure, and only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. Besides it the project uses ngspice 45 with the IHP SG13G2 PDK under
`$PDK_ROOT`, Icarus Verilog 13 (also through ngspice's d_cosim), Magic and KLayout through
`signoff` for extraction, DRC and LVS, and Python 3 with NumPy, matplotlib, pytest and the KLayout
module that draws the column. The trim logic goes through the OpenROAD flow scripts at `$FLOW_HOME`, which
run Yosys and OpenROAD.

## Use

Two commands do all the set-up on a fresh machine:

- `make typical` installs the pinned Python packages of `requirements.txt`, builds the trim logic,
  draws the column slice and runs the capture bench at the typical corner.
- `make test` does the same set-up, then runs the pytest tests and `signoff run` on each
  configuration in `signoff/`.

`make wake`, `make corners` and `make mismatch` run the wake bench at every corner, every macro
bench at its corners, and the offset bench on eight mismatch samples. `make layout` draws the column
slice into `build/layout/dg_column.gds`, and `make extract` extracts it. `make crossings` runs each
block bench where the supply, temperature and passive ranges cross (outside CI). `make flow` takes
the trim logic through the OpenROAD flow in `build/flow` and prints its slack and violations.
`make model-check` runs the model bench at every corner, and `make model-records` writes the
model's long records at tt into `model/records/`. `make sweep` runs the capture sweep at every
corner, writes `doc/capture_sweep.csv`, prints the capture aperture of each corner and redraws
`doc/capture_error.png`. `make benches` rewrites the generated macro decks from
`benches/gen_benches.py`. `.ci/run` installs what is missing, then calls `make deps` and `make test`.

Every target that runs benches prints, before it starts, what it runs, at which corners, and its
expected CPU and wall minutes. The following table gives the same figures on eight cores. The
minutes come from the CI run named above, where the bench table of the datasheet (section 7) gives
every run, unless the row says otherwise; a run's minutes there are its wall time beside up to seven
other runs, at or above its CPU time. The same decks ran about 1.5 times slower in the CI runs of
2026-12-21, so the minutes depend on the machine.

| Target | CPU minutes | Wall minutes | Runs |
|---|---|---|---|
| `make typical` | 14 | 14, plus about 1 for the Python packages on a fresh clone | capture at tt |
| `make wake` | 19 | 5 | wake at five corners |
| `make corners` | about 190 | about 76, one bench after another | capture, pattern, read, wake, sequence, pdown and power at their corners |
| `make mismatch` | 69 | 9 | offset, eight samples |
| `make layout`, `make extract` | under 0.1 | under 0.1 | drawing and extraction of dg_column |
| `make model-check` | 42 by the bench's own count | 16 | model bench at five corners |
| `make model-records` | under 0.1 | under 0.1 | model records at tt, in Icarus |
| `make flow` | 1 | 1.3 | dg_trim through OpenROAD on two threads |
| `make crossings` | about 340 | about 45 on eight cores | eleven block benches at six crossings, timed on 2026-12-21 with the solver settings of then; blk_power now takes 2.4 to 2.7 minutes a crossing (signoff sim of commit ade7cce) |
| `make sweep` | about 350, estimated as 25 runs of about a capture run each | about 45, estimated | five capture runs at five corners (section 11 of the datasheet); not run with the present decks |
| `make test` | 302 of user CPU time, 308 run-minutes (322 and 343 in the CI run above, beside trial runs) | 46.7 (49.6) | pytest and `signoff run` of both configurations (the `.ci/run` of 6a36856) |

## Contents

| Folder | Contents |
|---|---|
| blocks/ | One subcircuit a block, and the levels dg_column, dg_core and dongram |
| layout/ | KLayout script of the drawn column slice, and the script of its picture |
| rtl/ | dg_trim and its co-simulation wrapper |
| benches/ | Macro decks, their case files and generator; block benches in benches/blk; command benches in benches/cmd |
| flow/ | ORFS configuration, constraints and post-route timing script of dg_trim |
| model/ | Real-number model of the macro, its testbenches, the tt parameter file and the long records |
| measure/ | Waveform measurements run after each macro deck, the sweep table and aperture, and the datasheet plots |
| tests/ | pytest tests, Icarus testbenches, test cases and planted faults |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review findings, design failures, the capture sweep table and the plots |
