# ==========================================================================
#  Makefile   builds, benches and checks of the Dongram macro
# ==========================================================================

SIGNOFF  ?= signoff
PYTHON   ?= python3
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
CONFIG   := signoff/dongram.toml
VVP      := build/rtl/dg_trim.vvp
RTL      := rtl/dg_trim.sv rtl/dg_trim_cosim.sv
DECKS    := $(addprefix benches/,$(addsuffix .sp,capture pattern read wake offset pdown power))

.PHONY: all rtl benches layout extract typical wake corners mismatch test pytest signoff clean

all: rtl

# --------------------------------------------------------------------------
#  Build
# --------------------------------------------------------------------------

rtl: $(VVP)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(RTL)

benches: benches/gen_benches.py measure/gray.py
	$(PYTHON) benches/gen_benches.py

layout:
	mkdir -p build/tmp/layout && TMPDIR=$(abspath build/tmp/layout) $(PYTHON_EXE) layout/dg_column.py

extract: layout
	$(SIGNOFF) extract signoff/dg_column.toml

# --------------------------------------------------------------------------
#  Benches while designing
# --------------------------------------------------------------------------

typical: rtl
	$(SIGNOFF) sim $(CONFIG) capture --corner tt

wake: rtl
	$(SIGNOFF) sim $(CONFIG) wake

corners: rtl
	for bench in capture pattern read wake pdown power; do $(SIGNOFF) sim $(CONFIG) $$bench || exit 1; done

mismatch: rtl
	$(SIGNOFF) sim $(CONFIG) offset --samples 8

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
