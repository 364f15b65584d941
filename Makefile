# essrx
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := ac_fast ac_slow noise_fast stability walk function startup calibration jitter

.PHONY: all typical check test signoff pending dac-step cal-on-level mismatch clean

all: build/calibration.vvp layout

# compile the logic for d_cosim
build/calibration.vvp: rtl/calibration.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# run every bench at the typical corner
typical: all
	@for bench in $(BENCHES); do \
	  echo "== $$bench (tt)"; \
	  signoff sim signoff/essrx.toml $$bench --corner tt || exit 1; \
	done

test: all
	$(PYTHON) -m pytest -v tests

# whole sign-off of each configuration, timed
signoff: all
	@status=0; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s of wall time"; \
	done; \
	exit $$status

# long records outside CI, written to doc/results
dac-step: all
	mkdir -p doc/results
	signoff sim benches/sweeps.toml dac_step --corner tt | tee build/dac_step.log
	$(PYTHON) -m measure.record "DAC step over every threshold code" "make dac-step" dac_step build/dac_step.log doc/results/dac_step.md

cal-on-level: all
	mkdir -p doc/results
	signoff sim benches/sweeps.toml cal_on_level --corner tt | tee build/cal_on_level.log
	$(PYTHON) -m measure.record "Search with the offset on a DAC level" "make cal-on-level" cal_on_level build/cal_on_level.log doc/results/cal_on_level.md

# offset spread over 100 seeds at tt and ss_hot, calibration over 30 seeds at tt
MISMATCH_RUNS := build/mismatch
mismatch: all
	mkdir -p doc/results $(MISMATCH_RUNS)
	signoff sim -j 2 benches/mismatch.toml offset --corner tt --samples 100 --seed 1 --out $(MISMATCH_RUNS)/offset_tt | tee $(MISMATCH_RUNS)/offset_tt.log
	signoff sim -j 2 benches/mismatch.toml offset --corner ss_hot --samples 100 --seed 1 --out $(MISMATCH_RUNS)/offset_ss_hot | tee $(MISMATCH_RUNS)/offset_ss_hot.log
	signoff sim -j 2 benches/mismatch.toml calibration --corner tt --samples 30 --seed 1 --out $(MISMATCH_RUNS)/calibration_tt | tee $(MISMATCH_RUNS)/calibration_tt.log
	$(PYTHON) -m measure.mismatch doc/results/mismatch.md \
	  --offset $(MISMATCH_RUNS)/offset_tt $(MISMATCH_RUNS)/offset_ss_hot \
	  --calibration $(MISMATCH_RUNS)/calibration_tt

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build spec

.PHONY: layout layout-png

# draw the TIA core into build/gds/tia.gds
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tia.py

# picture of the drawn core for the documents
layout-png: layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py
