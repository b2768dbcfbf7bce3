# stile-clock sequencer: d_cosim library, self-check, smoke run. Outputs go to ../build only.
#   make -C rtl            the d_cosim library build/cosim/stile_seq_cosim.so (Verilator, vlnggen)
#   make -C rtl check      Verilator lint, then the self-check tb/seq_check.sv in Icarus
#   make -C rtl smoke      ngspice loads the library and must see the expected K and L sequence
#   make -C rtl reset      the reset test tb/seq_reset.sv in Icarus: prints unknown_outputs
SHELL   := /bin/bash
ROOT    := $(abspath $(CURDIR)/..)
BUILD   := $(ROOT)/build
RTL     := $(ROOT)/rtl/stile_seq.sv $(ROOT)/rtl/stile_seq_phase.sv $(ROOT)/rtl/stile_seq_add6.sv
WRAPPER := $(ROOT)/rtl/cosim/stile_seq_cosim.v
TB      := $(ROOT)/tb/seq_check.sv

COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/stile_seq_cosim.so
CHECK_DIR := $(BUILD)/seq_check
RESET_DIR := $(BUILD)/seq_reset
SMOKE_DIR := $(BUILD)/seq_smoke

VLNGGEN   ?= /usr/local/share/ngspice/scripts/vlnggen
NGSPICE   ?= ngspice
IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator

.PHONY: all cosim check lint smoke reset clean

all: cosim

cosim: $(COSIM_LIB)

# vlnggen runs Verilator twice (C++ model, then --build with ngspice's verilator_shim.cpp) and
# links the shared library in the current folder, named after the first .v file (the wrapper).
# It stops on any Verilator warning (-Wall) and exits 0 whatever happened: test the result.
$(COSIM_LIB): $(RTL) $(WRAPPER) $(ROOT)/rtl/Makefile
	rm -rf $(COSIM_DIR)/stile_seq_cosim_obj_dir $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) $(VLNGGEN) -- --top-module stile_seq_cosim -Wall \
	  --build-jobs 2 $(WRAPPER) $(RTL) > vlnggen.log 2>&1 || true
	@if [ ! -f $@ ]; then cat $(COSIM_DIR)/vlnggen.log; echo "cosim: $@ not built"; exit 1; fi
	@echo "cosim: built $@"

lint:
	$(VERILATOR) --lint-only -Wall --top-module stile_seq $(RTL)
	$(VERILATOR) --lint-only -Wall --top-module stile_seq_cosim $(WRAPPER) $(RTL)

check: lint
	mkdir -p $(CHECK_DIR)
	$(IVERILOG) -g2012 -Wall -o $(CHECK_DIR)/seq_check $(TB) $(RTL)
	set -o pipefail; $(VVP) -n $(CHECK_DIR)/seq_check | tee $(CHECK_DIR)/seq_check.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(CHECK_DIR)/seq_check.log \
	  && ! grep -q '^FAIL' $(CHECK_DIR)/seq_check.log \
	  || { echo "check: failed"; exit 1; }

# the figure's line must be there: a run that did not reach it fails
reset:
	@mkdir -p $(RESET_DIR)
	@$(IVERILOG) -g2012 -Wall -o $(RESET_DIR)/seq_reset $(ROOT)/tb/seq_reset.sv $(RTL)
	@set -o pipefail; $(VVP) -n $(RESET_DIR)/seq_reset | grep -v 'finish called' | tee $(RESET_DIR)/seq_reset.log
	@grep -Eq '^unknown_outputs = [0-9]+$$' $(RESET_DIR)/seq_reset.log \
	  || { echo "reset: no unknown_outputs line" >&2; exit 1; }

smoke: $(COSIM_LIB)
	mkdir -p $(SMOKE_DIR)
	cd $(ROOT) && $(NGSPICE) -b rtl/cosim/smoke.sp > $(SMOKE_DIR)/smoke.log 2>&1 || true
	@grep -E '^smoke_' $(SMOKE_DIR)/smoke.log
	@grep -q '^smoke_result = pass$$' $(SMOKE_DIR)/smoke.log \
	  && ! grep -Eqi 'error' $(SMOKE_DIR)/smoke.log \
	  || { echo "smoke: failed, see $(SMOKE_DIR)/smoke.log"; exit 1; }

clean:
	rm -rf $(COSIM_DIR) $(CHECK_DIR) $(RESET_DIR) $(SMOKE_DIR)
