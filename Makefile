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

.PHONY: all deps rtl benches layout extract typical wake corners mismatch crossings model-check test pytest signoff clean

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
	$(SIGNOFF) sim $(CONFIG) capture --corner tt

wake: rtl layout
	$(SIGNOFF) sim $(CONFIG) wake

corners: rtl layout
	for bench in capture pattern read wake sequence pdown power; do $(SIGNOFF) sim $(CONFIG) $$bench || exit 1; done

mismatch: rtl layout
	$(SIGNOFF) sim $(CONFIG) offset --samples 8

# the model against its transistor reference at every corner of the limits
model-check: rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss,ff,sf,fs

# each block's own bench where the supply, temperature and passive ranges cross
CROSSINGS      := ss,ss_hot,ff_low,ff_cold,ff_wcs,ss_bcs
BLOCK_BENCHES  := blk_write blk_oneshot blk_cellleak blk_rdec blk_g2b blk_sense blk_saoffset \
                  blk_ladder blk_rtime blk_power blk_trim

crossings: rtl
	$(SIGNOFF) sim benches/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS)

# --------------------------------------------------------------------------
#  Checks
# --------------------------------------------------------------------------

test: pytest signoff

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
