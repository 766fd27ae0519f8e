# ==========================================================================
#  Makefile   builds, benches and checks of the Dongram macro
# ==========================================================================

SIGNOFF    ?= signoff
PYTHON     ?= python3
PYTHON_EXE ?= python3
IVERILOG   ?= iverilog
CONFIG   := signoff/dongram.toml
VVP      := build/rtl/dg_trim.vvp
RTL      := rtl/dg_trim.sv rtl/dg_trim_cosim.sv

.PHONY: all deps rtl benches layout extract typical wake corners mismatch crossings sweep flow model-check model-records test pytest signoff clean

all: rtl

# --------------------------------------------------------------------------
#  Build
# --------------------------------------------------------------------------

# Python packages, pinned in requirements.txt
DEPS := build/requirements.stamp

deps: $(DEPS)

$(DEPS): requirements.txt
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

rtl: $(VVP) $(DEPS)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(RTL)

benches: benches/gen_benches.py measure/gray.py
	$(PYTHON) benches/gen_benches.py

layout: $(DEPS)
	mkdir -p build/tmp/layout && TMPDIR=$(abspath build/tmp/layout) $(PYTHON_EXE) layout/dg_column.py

extract: layout
	$(SIGNOFF) extract signoff/dg_column.toml

# --------------------------------------------------------------------------
#  Benches while designing
# --------------------------------------------------------------------------

typical: rtl layout
	@echo "make $@: capture bench at tt, 1 run; expect about 14 CPU minutes and 14 minutes of wall time"
	$(SIGNOFF) sim $(CONFIG) capture --corner tt

wake: rtl layout
	@echo "make $@: wake bench at tt, ss, ff, sf and fs, 5 runs; expect about 19 CPU minutes and 5 minutes of wall time on 5 or more cores"
	$(SIGNOFF) sim $(CONFIG) wake

corners: rtl layout
	@echo "make $@: capture (tt ss ff sf fs), pattern (tt sf), read (ss at -20 and 85 C), wake (five corners), sequence (ss ff), pdown (ff) and power (tt), one bench after another, 18 runs; expect about 190 CPU minutes and 76 minutes of wall time on 8 cores"
	for bench in capture pattern read wake sequence pdown power; do $(SIGNOFF) sim $(CONFIG) $$bench || exit 1; done

mismatch: rtl layout
	@echo "make $@: offset bench at tt on 8 mismatch samples, 8 runs; expect about 69 CPU minutes and 9 minutes of wall time on 8 cores"
	$(SIGNOFF) sim $(CONFIG) offset --samples 8

# the model against its transistor reference at every corner of the limits
model-check: rtl layout
	@echo "make $@: model bench at tt, ss, ff, sf and fs, 5 runs; expect about 42 CPU minutes and 16 minutes of wall time on 8 cores"
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss,ff,sf,fs

# Long records of the model at tt, from the parameter file that the model bench wrote there:
# the residual trip-point error over 1000 wake-ups, each a new mismatch sample of the eight
# latches with the noise term on, and the capture error against the event phase in 50 ps steps.
# OFFSET_SIGMA_MV is the spread of the raw trip errors of the offset runs (datasheet, section 10).
MODEL_PARAMETERS := model/parameters_tt.txt
MODEL_RECORDS    := model/records
MODEL_SOURCES    := model/dongram_model.sv rtl/dg_trim.sv
MODEL_LIBRARIES  := -y model $(foreach dir,$(subst :, ,$(MODEL_LIBRARY)),-y $(dir)) -Y .sv
OFFSET_SAMPLES   := 1000
OFFSET_SIGMA_MV  := 11.13
PHASE_STEP_NS    := 0.05

model-records:
	@mkdir -p build/model $(MODEL_RECORDS)
	$(IVERILOG) -g2012 -o build/model/offset.vvp $(MODEL_LIBRARIES) model/tb_offset.sv $(MODEL_SOURCES)
	$(IVERILOG) -g2012 -o build/model/phase.vvp $(MODEL_LIBRARIES) model/tb_phase.sv $(MODEL_SOURCES)
	echo "# make model-records: $(OFFSET_SAMPLES) samples, offset sigma $(OFFSET_SIGMA_MV) mV, noise on, $(MODEL_PARAMETERS)" \
	  > $(MODEL_RECORDS)/offset_tt.txt
	vvp -n build/model/offset.vvp +params=$(MODEL_PARAMETERS) +samples=$(OFFSET_SAMPLES) \
	  +offset_sigma_mv=$(OFFSET_SIGMA_MV) +out=$(MODEL_RECORDS)/offset_tt.csv > build/model/offset.log
	grep ' = ' build/model/offset.log >> $(MODEL_RECORDS)/offset_tt.txt
	echo "# make model-records: events stepped by $(PHASE_STEP_NS) ns across one count, $(MODEL_PARAMETERS)" \
	  > $(MODEL_RECORDS)/phase_tt.txt
	vvp -n build/model/phase.vvp +params=$(MODEL_PARAMETERS) +step_ns=$(PHASE_STEP_NS) \
	  +out=$(MODEL_RECORDS)/phase_tt.csv > build/model/phase.log
	grep ' = ' build/model/phase.log >> $(MODEL_RECORDS)/phase_tt.txt

# each block's own bench where the supply, temperature and passive ranges cross
CROSSINGS      := ss,ss_hot,ff_low,ff_cold,ff_wcs,ss_bcs
BLOCK_BENCHES  := blk_write blk_oneshot blk_cellleak blk_rdec blk_g2b blk_sense blk_saoffset \
                  blk_ladder blk_rtime blk_power blk_trim

crossings: rtl
	@echo "make $@: $(words $(BLOCK_BENCHES)) block benches at $(CROSSINGS), 66 runs; expect about 340 CPU minutes and 45 minutes of wall time on 8 cores"
	$(SIGNOFF) sim benches/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS)

# the capture sweep at every corner; failed runs are recorded in the table, not stopped at
SWEEP_BENCHES  := sweep_phase_even sweep_phase_odd sweep_burst sweep_counts sweep_gphase

sweep: rtl layout
	@echo "make $@: $(SWEEP_BENCHES) at tt, ss, ff, sf and fs, 25 runs; expect about 350 CPU minutes and 45 minutes of wall time on 8 cores, an estimate"
	rm -rf build/signoff/sweep.sim.*
	-$(SIGNOFF) sim benches/sweep.toml $(SWEEP_BENCHES)
	$(PYTHON) -m measure.sweep_table "$$(ls -d build/signoff/sweep.sim.*)" doc/capture_sweep.csv \
	  "$$(git rev-parse --short HEAD)"
	$(PYTHON) -m measure.aperture doc/capture_sweep.csv
	$(PYTHON) -m measure.plots --sweep doc/capture_sweep.csv --out doc

# dg_trim through the kit's OpenROAD flow, into build/flow
flow:
	@echo "make $@: dg_trim through the OpenROAD flow at its own slow and fast corners, 1 run on 2 threads; expect about 1 CPU minute and 1.3 minutes of wall time"
	$(PYTHON) benches/cmd/flow.py

# --------------------------------------------------------------------------
#  Checks
# --------------------------------------------------------------------------

test: pytest signoff

pytest: rtl
	@echo "make $@: pytest tests, about 1 CPU minute"
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@echo "make $@: signoff run of each configuration in signoff/: every row at its corners and samples, the drawing checks and the planted faults; expect about 300 CPU minutes and 47 minutes of wall time on 8 cores"
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
