# stile-clock real-number model: build, spectrum tests, whole-range sweep. Outputs go to ../build.
#   make -C model            the model (Icarus): build/model/model_run.vvp
#   make -C model test       the spectrum code's own tests (tests/cases)
#   make -C model sweep      the model at typical over the range (signoff runs model/sweep.py, which
#                            characterises the blocks at tt_1v20_27c), table doc/model_sweep.csv
SHELL    := /bin/bash
ROOT     := $(abspath $(CURDIR)/..)
BUILD    := $(ROOT)/build/model
RTL      := $(ROOT)/rtl/stile_seq.sv $(ROOT)/rtl/stile_seq_phase.sv $(ROOT)/rtl/stile_seq_add6.sv
MODEL    := $(ROOT)/model/stile_model.sv $(ROOT)/model/model_run.sv
IVERILOG ?= iverilog

.PHONY: all test sweep clean

all: $(BUILD)/model_run.vvp

$(BUILD)/model_run.vvp: $(MODEL) $(RTL) $(ROOT)/model/Makefile
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s model_run -o $@ $(MODEL) $(RTL)

test:
	python3 $(ROOT)/model/test_spectrum.py

sweep: all
	cd $(ROOT) && signoff sim signoff/stile_clock.toml model_sweep --corner tt_1v20_27c -j 1 \
	  --out build/sweep
	cp $(ROOT)/build/sweep/spec/model_sweep/tt_1v20_27c/model_sweep.csv $(ROOT)/doc/model_sweep.csv

clean:
	rm -rf $(BUILD)
