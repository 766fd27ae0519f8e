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
Each figure names the run that made it. All figures come from schematics with estimated wire loads.
No layout has been drawn yet, so no figure comes from an extracted netlist, and none from the model.

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench
at the corners of `signoff/dongram.limits.toml` and judges each figure, and only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. Besides it the project uses ngspice 45 with the IHP SG13G2 PDK under
`$PDK_ROOT`, Icarus Verilog 13 (also through ngspice's d_cosim), and Python 3 with NumPy and pytest.

## Use

Two commands do all the set-up on a fresh machine:

- `make typical` builds the trim logic and runs the capture bench at the typical corner.
- `make test` runs the pytest tests and `signoff run` on each configuration in `signoff/`.

`make wake`, `make corners` and `make mismatch` run the wake bench at every corner, every macro
bench at its corners, and the offset bench on eight mismatch samples. `make benches` rewrites the
generated macro decks from `benches/gen_benches.py`. `.ci/run` installs the Python packages and
calls `make test`.

## Contents

| Folder | Contents |
|---|---|
| blocks/ | One subcircuit a block, and the levels dg_column, dg_core and dongram |
| rtl/ | dg_trim and its co-simulation wrapper |
| benches/ | Macro decks, their case files and generator; block benches in benches/blk |
| measure/ | Waveform measurements run after each macro deck |
| tests/ | pytest tests, Icarus testbenches, test cases and planted faults |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review findings and design failures |
