# stile-clock: build, run and sign off. Every target runs from the project's root.
#   make            build what the benches load: the sequencer's d_cosim library (Verilator), the
#                   model (Icarus) and the drawn core's GDS (make layout; make layout-png redraws
#                   doc/sc_core_layout.png). Every target that simulates depends on it, so each
#                   works from a fresh clone.
#   make run        the main job: the whole synthesizer at typical, WORD (default 116508 = 180 MHz)
#   make test       what CI runs: signoff run on each configuration in signoff/, then the pending list
#   make check      the sequencer's self-check (P and L sequences of the design description, section 2)
#   make logic-reset  the sequencer's reset test in Icarus (bench logic_reset): unknown_outputs; it
#                   builds what it runs itself and prints only its figure, as signoff runs it
#   make model      the real-number model (Icarus), build/model
#   make model-test the spectrum code's own tests (tests/cases)
#   make plots      the datasheet's plots in doc/ from the run folders of make test (doc/plots.py,
#                   matplotlib in a virtual environment under build/)
#   make sweep      the model at typical over 200 words from 160 to 200 MHz: doc/model_sweep.csv,
#                   not in CI
#   make headroom   DC operating point at ss_1v08_m20c, CAP at 0.27 V: each DAC and comparator
#                   device's margin into saturation
#   make bench B=NAME [CORNER=...]   one bench at one corner while designing
#   make crossed    each block's shortest bench at the crossed corners (benches/crossed), not in CI
#   make flow       the sequencer through the stock OpenROAD flow (FLOW_HOME) and its slow and fast
#                   timing: route_violations, slack_slow_ns, slack_fast_ns, derate_pct (build/flow)
SHELL := /bin/bash
WORD ?= 116508
CORNER ?= tt_1v20_27c
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= $(shell nproc)

.PHONY: all cosim model model-test sweep plots check logic-reset run test headroom bench clean layout layout-png crossed flow

all: cosim model layout

cosim:
	$(MAKE) -C rtl cosim

check: all
	$(MAKE) -C rtl check

logic-reset:
	@$(MAKE) -s --no-print-directory -C rtl reset
model:
	$(MAKE) -C model

model-test:
	$(MAKE) -C model test

plots:
	python3 -m venv build/plots_venv
	build/plots_venv/bin/pip install -q matplotlib numpy
	build/plots_venv/bin/python doc/plots.py build/signoff/stile_clock doc

sweep: all
	$(MAKE) -C model sweep

run: all
	mkdir -p build
	signoff sim signoff/stile_clock.toml synth --corner tt_1v20_27c --at word=$(WORD) -j 1 --out build/run \
	  2>&1 | tee build/run.log
	python3 benches/run_verdict.py build/run.log $(WORD)

test: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

headroom: all
	signoff sim signoff/stile_clock.toml headroom --corner ss_1v08_m20c --schematic -j 1 --out build/headroom

bench: all
	signoff sim signoff/stile_clock.toml $(B) --corner $(CORNER) -j 2 --out build/bench_$(B)

crossed: all
	signoff sim benches/crossed/crossed.toml bias_wake dac_dc comp_delay drv_tran -j $(JOBS) --out build/crossed

flow:
	bash flow/run.sh

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sc_core.tcl

layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sc_core_png.py

clean:
	rm -rf build
