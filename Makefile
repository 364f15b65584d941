# essrx
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := ac_fast ac_slow noise_fast stability walk function startup startup_zero overload calibration jitter

.PHONY: all typical check test signoff pending dac-step cal-on-level recovery mismatch clean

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

# whole sign-off of each configuration, timed. The configurations run side by side,
# so that the crossings and the drawn core fill the cores that the essrx benches leave
# idle; each log is printed when its run ends. bash's times gives the CPU time of the
# children that a shell has waited for, so each run's subshell and the recipe's shell
# print their own. times must write to a file, because in a pipe it runs in a new
# process, which has waited for nothing.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CPU_SECONDS = awk 'END {split($$1, user, "m"); split($$2, kernel, "m"); printf "%.0f", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]}'
signoff: all
	@mkdir -p build/logs; \
	pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config started"; \
	  ( start=$$(date +%s); signoff run $$config > build/logs/$$name.log 2>&1; status=$$?; \
	    times > build/logs/$$name.times; \
	    echo "== $$config took $$(( $$(date +%s) - start )) s of wall time and $$($(CPU_SECONDS) build/logs/$$name.times) s of CPU" >> build/logs/$$name.log; \
	    exit $$status ) & \
	  pids="$$pids $$!"; \
	done; \
	status=0; \
	set -- $$pids; \
	for config in $(SIGNOFF_CONFIGS); do \
	  wait $$1 || status=1; shift; \
	  echo "== signoff run $$config"; \
	  cat build/logs/$$(basename $$config .toml).log; \
	done; \
	times > build/logs/signoff.times; \
	echo "== signoff runs took $$($(CPU_SECONDS) build/logs/signoff.times) s of CPU in all"; \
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

# small-pulse recovery after 20 mA and the clamp's reach, at three corners
recovery: all
	mkdir -p doc/results
	signoff sim benches/sweeps.toml recovery --corner tt,ss_hot,ff_cold -j 2 --out build/recovery | tee build/recovery.log
	$(PYTHON) -m measure.record "Recovery after 20 mA and the input clamp's reach" "make recovery" recovery build/recovery.log doc/results/recovery.md

# offset spread over 100 seeds at tt and ss_hot, calibration over 30 seeds at tt
MISMATCH_RUNS := build/mismatch
mismatch: all
	mkdir -p doc/results $(MISMATCH_RUNS)
	signoff sim benches/mismatch.toml offset --corner tt --samples 100 --seed 1 --out $(MISMATCH_RUNS)/offset_tt | tee $(MISMATCH_RUNS)/offset_tt.log
	signoff sim benches/mismatch.toml offset --corner ss_hot --samples 100 --seed 1 --out $(MISMATCH_RUNS)/offset_ss_hot | tee $(MISMATCH_RUNS)/offset_ss_hot.log
	signoff sim benches/mismatch.toml calibration --corner tt --samples 30 --seed 1 --out $(MISMATCH_RUNS)/calibration_tt | tee $(MISMATCH_RUNS)/calibration_tt.log
	$(PYTHON) -m measure.mismatch doc/results/mismatch.md \
	  --offset $(MISMATCH_RUNS)/offset_tt $(MISMATCH_RUNS)/offset_ss_hot \
	  --calibration $(MISMATCH_RUNS)/calibration_tt

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the tests, every sign-off run and the pending list, with the CPU time of the whole run
check:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory test signoff pending; status=$$?; \
	mkdir -p build/logs; times > build/logs/check.times; \
	echo "== make check took $$(( $$(date +%s) - start )) s of wall time and $$($(CPU_SECONDS) build/logs/check.times) s of CPU"; \
	exit $$status

clean:
	rm -rf build spec

.PHONY: layout layout-png

# draw the TIA core into build/gds/tia.gds
# The kit's PCell library writes its preprocessed modules under the temporary folder and
# deletes them, so each tree gives KLayout a folder of its own (note "Layout builds side by side").
KLAYOUT_TMP = $(CURDIR)/build/tmp
layout:
	mkdir -p build/gds $(KLAYOUT_TMP)
	TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tia.py

# picture of the drawn core for the documents
layout-png: layout
	TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

# crossed corners outside CI, written to doc/results
.PHONY: crossings crossings-page
crossings: all
	mkdir -p doc/results build/crossings
	signoff sim signoff/crossings.toml ac_fast ac_slow stability startup function --out build/crossings/run | tee build/crossings/sim.log
	$(MAKE) crossings-page

# the page of the last crossings run
crossings-page:
	{ echo "# Crossed corners"; echo; \
	  echo "Generated by \`make crossings\` on $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD), with the TIA core extracted from its layout (signoff sim of signoff/crossings.toml)."; \
	  echo "Rerun the command to renew this page. signoff words each status as \"on the schematic\" although the TIA core is extracted (signoff/pending, tool_sim_wording)."; echo; \
	  cat build/crossings/run/spec/table.md; echo; \
	  echo "## Figures of each run, as the benches printed them"; echo; echo '```'; \
	  grep -E '^[a-z_]+ [a-z0-9_]+: ' build/crossings/sim.log; echo '```'; } > doc/results/crossings.md

# stock OpenROAD flow of the calibration logic, in build/flow
.PHONY: flow
flow:
	bash flow/run.sh

# datasheet plots into doc/plots and its tables on stdout, from one sign-off run
.PHONY: datasheet
RUN ?= build/signoff/essrx
RUN_NAME ?= signoff run in $(RUN)
CORNER_TABLES ?= $(dir $(RUN))crossings $(dir $(RUN))tia
datasheet:
	$(PYTHON) -m measure.datasheet $(RUN) --name "$(RUN_NAME)" --plots doc/plots \
	  $(foreach run,$(CORNER_TABLES),--corner-table $(run))

# calibration record around the Verilog-A model, outside CI, written to doc/results
# The model bench runs its noise deck only for the record (MODEL_NOISE=1). Icarus checks
# the first MODEL_CHECKED searches of each corner, and the corners run two at a time.
.PHONY: model-record
MODEL_RECORD := build/model/record
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_SEARCHES := 1000
MODEL_CHECKED := 100
model-record: all
	mkdir -p doc/results $(MODEL_RECORD)
	for corner in $(MODEL_CORNERS); do \
	  MODEL_NOISE=1 signoff sim signoff/essrx.toml model --corner $$corner --out $(MODEL_RECORD)/fit_$$corner || exit 1; \
	done
	$(PYTHON) -m measure.model_record $(MODEL_RECORD) doc/results/model_record.md \
	  --corners $(MODEL_CORNERS) --searches $(MODEL_SEARCHES) --checked $(MODEL_CHECKED) --jobs 2 \
	  --commit $$(git rev-parse --short HEAD)

# walk table of both ranges at tt, with the TIA core extracted, and the block's include
# The sweep takes about 20 CPU minutes for both ranges (note "Walk table").
.PHONY: walk-table walk-record
WALK_TABLE := build/walk_table
walk-table: all
	set -o pipefail; commit=$$(git rev-parse --short HEAD); \
	signoff sim benches/walk_sweeps.toml walk_table --corner tt --at slow=0,1 -j 2 \
	  --out $(WALK_TABLE) | tee $(WALK_TABLE).log && \
	WALK_COMMIT=$$commit $(PYTHON) -m measure.walk table $(WALK_TABLE)/spec/walk_table/tt_slow_0.0 \
	  $(WALK_TABLE)/spec/walk_table/tt_slow_1.0 measure/walk_table.csv
	rm -f rtl/walk_table.svh
	$(PYTHON) -m measure.walk_table rtl measure/walk_table.csv rtl/walk_table.svh
	@test -s rtl/walk_table.svh || { echo "error: rtl/walk_table.svh was not written"; exit 1; }

# fast sweep at every locked corner and at 27 C for ss and ff, written to doc/results
WALK_RECORD := build/walk_record
WALK_RECORD_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_room,ff_room
walk-record: all
	mkdir -p doc/results
	set -o pipefail; commit=$$(git rev-parse --short HEAD); \
	signoff sim benches/walk_sweeps.toml walk_table --corner $(WALK_RECORD_CORNERS) --at slow=0 -j 2 \
	  --out $(WALK_RECORD) | tee $(WALK_RECORD).log && \
	WALK_COMMIT=$$commit $(PYTHON) -m measure.walk record $(WALK_RECORD)/spec/walk_table measure/walk_table.csv doc/results/walk_record.md
