# ===========================================================================
# Makefile  build and test targets of firm-halver
# ===========================================================================

NGSPICE       ?= ngspice
NGSPICE_SHARE ?= /usr/local/share/ngspice
IVERILOG      ?= iverilog
VVP           ?= vvp
PYTHON        ?= python3
SIGNOFF       ?= signoff
IIN           ?= 27.3u

SEQUENCER_RTL = rtl/sequencer_cosim.sv rtl/sequencer.sv
SEQUENCER_DIR = build/sequencer
SHIM_DIR      = $(CURDIR)/$(SEQUENCER_DIR)/shim

.PHONY: sequencer convert test test-python test-sequencer

# ---------------------------------------------------------------------------
# Cosimulated sequencer
# ---------------------------------------------------------------------------

# The stock shim tests output bits with an int shift, which aliases bits
# 32 to 34 of the 35-bit vector onto bits 0 to 2. A copy with 64-bit
# shifts is placed first on the source path that vlnggen searches.
# MAKEFLAGS is cleared for vlnggen so that make -s cannot hide the compile
# lines in which the copy's path is checked.
sequencer: $(SEQUENCER_DIR)/sequencer.so

$(SEQUENCER_DIR)/sequencer.so: $(SEQUENCER_RTL) Makefile
	rm -rf $(SEQUENCER_DIR)
	mkdir -p $(SHIM_DIR)
	cp -r $(NGSPICE_SHARE)/scripts/src/ngspice $(SHIM_DIR)/
	cp $(NGSPICE_SHARE)/scripts/src/verilator_main.cpp $(SHIM_DIR)/
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SHARE)/scripts/src/verilator_shim.cpp \
	    > $(SHIM_DIR)/verilator_shim.cpp
	printf 'setcs sourcepath = ( %s $$sourcepath )\n' $(SHIM_DIR) > $(SEQUENCER_DIR)/.spiceinit
	cd $(SEQUENCER_DIR) && MAKEFLAGS= $(NGSPICE) vlnggen -- --x-initial-edge --top-module sequencer_cosim \
	    $(addprefix $(CURDIR)/,$(SEQUENCER_RTL)) < /dev/null > vlnggen.log 2>&1
	grep -q 'ULL' $(SHIM_DIR)/verilator_shim.cpp
	grep -q -- '-I$(SHIM_DIR)' $(SEQUENCER_DIR)/vlnggen.log
	mv $(SEQUENCER_DIR)/.so $@

# ---------------------------------------------------------------------------
# One conversion at the typical corner
# ---------------------------------------------------------------------------

# signoff exits non-zero when the code misses its row, so the code line
# itself decides whether the conversion ran.
convert: sequencer
	mkdir -p build
	-$(SIGNOFF) sim signoff/firm_halver.toml conversion --corner tt --at iin=$(IIN) \
	    > build/convert.log 2>&1
	@grep '^conversion tt' build/convert.log | grep -v 'temp=' \
	    | sed -n 's/^conversion \([^:]*\): code=\([0-9]*\),.*/\1: code = \2/p' | grep . \
	    || { cat build/convert.log; exit 1; }

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

# The sign-off run comes last, because it takes most of the time. Its
# verdict is the test result: SIGNOFF FAIL or ERROR exits non-zero.
test: sequencer test-python test-sequencer
	@echo "signoff/pending:"
	@cat signoff/pending
	$(SIGNOFF) run signoff/firm_halver.toml

test-python:
	$(PYTHON) -m pytest -q tests

test-sequencer:
	mkdir -p build/tests/sequencer
	$(IVERILOG) -g2012 -o build/tests/sequencer/bench.vvp \
	    tests/sequencer/sequencer_bench.sv rtl/sequencer.sv
	$(VVP) -n build/tests/sequencer/bench.vvp
