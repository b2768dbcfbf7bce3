# stile-clock real-number model: build, spectrum tests, whole-range sweep. Outputs go to ../build.
#   make -C model            the model, built by Verilator (--binary --timing): build/model/model_run;
#                            Icarus gave the same pulses byte for byte on the words compared, about
#                            fifty times slower (notes/ci-time.md)
#   make -C model test       the spectrum code's own tests (tests/cases)
#   make -C model sweep      the model at typical over the range (signoff runs model/sweep.py, which
#                            characterises the blocks at tt_1v20_27c), table doc/model_sweep.csv
SHELL    := /bin/bash
ROOT     := $(abspath $(CURDIR)/..)
BUILD    := $(ROOT)/build/model
RTL      := $(ROOT)/rtl/stile_seq.sv $(ROOT)/rtl/stile_seq_phase.sv $(ROOT)/rtl/stile_seq_add6.sv
MODEL    := $(ROOT)/model/stile_model.sv $(ROOT)/model/model_run.sv
VERILATOR ?= verilator

.PHONY: all test sweep clean

all: $(BUILD)/model_run

# ZERODLY only warns that the model's run-time delays might be zero; left as it is, Verilator
# keeps the scheduling that handles a zero delay
$(BUILD)/model_run: $(MODEL) $(RTL) $(ROOT)/model/Makefile
	rm -rf $(BUILD)/model_run_obj
	mkdir -p $(BUILD)
	$(VERILATOR) --binary --timing -Wno-ZERODLY --top-module model_run -j 2 \
	  --Mdir $(BUILD)/model_run_obj -o $@ $(MODEL) $(RTL) > $(BUILD)/model_run_build.log 2>&1 \
	  || { cat $(BUILD)/model_run_build.log; exit 1; }

test:
	python3 $(ROOT)/model/test_spectrum.py

sweep: all
	cd $(ROOT) && signoff sim signoff/stile_clock.toml model_sweep --corner tt_1v20_27c -j 1 \
	  --out build/sweep
	cp $(ROOT)/build/sweep/spec/model_sweep/tt_1v20_27c/model_sweep.csv $(ROOT)/doc/model_sweep.csv

clean:
	rm -rf $(BUILD)
