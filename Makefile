# calboost: main run, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/calboost.toml
OUT := build/main

.PHONY: setup wake test layout signoff ci clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r python/requirements.txt

# Whole circuit waking at the typical corner: rise time, output level, power and a plot.
wake: setup layout
	signoff sim $(CONFIG) wake --corner tt --out $(OUT)
	$(PYTHON) python/plot_wake.py $(OUT) $(OUT)/wake_tt.png

test: setup
	$(PYTHON) -m pytest -q tests

# Pump core layout from its Magic script. Magic exits 0 even when the script stops on an error,
# so the old GDS goes first and the new one must exist.
layout: setup
	rm -f build/layout/calboost_pump_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/calboost_pump_core.tcl </dev/null
	$(PYTHON) layout/add_extblock.py build/layout/calboost_pump_core.gds

signoff: layout
	signoff run signoff/calboost_pump_core.toml
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build

# Outside CI: the crossings of the ranges that CI's corners leave out, and a mismatch run of the wake bench
SIM_CORES ?= 2
CROSSING_CORNERS := ss_hot ff_hot_low ss_passive ff_passive
CROSSINGS_OUT := build/crossings
MISMATCH_OUT := build/mismatch
CROSSINGS_SIM = signoff sim bench/crossings.toml wake detector cycle --corner $(corner) --samples 0 -j $(SIM_CORES) --out $(CROSSINGS_OUT)/$(corner)
STRESS_SIM := signoff sim bench/crossings.toml stress --corner ss_passive -j $(SIM_CORES) --out $(CROSSINGS_OUT)/stress_ss_passive
MISMATCH_SIM := signoff sim bench/mismatch.toml wake --corner ss_cold --samples 10 -j $(SIM_CORES) --out $(MISMATCH_OUT)/wake_ss_cold

.PHONY: crossings mismatch

# One sim a corner, because a run that fails voids its rows' values at every corner of that sim.
# The record is written even when a run fails, and the target then fails.
crossings mismatch: SHELL := /bin/bash

# pipefail keeps a failed sim failed through tee.
crossings mismatch: .SHELLFLAGS := -o pipefail -c

crossings: setup layout
	mkdir -p $(CROSSINGS_OUT)
	status=0; \
	$(foreach corner,$(CROSSING_CORNERS),$(CROSSINGS_SIM) 2>&1 | tee $(CROSSINGS_OUT)/$(corner).log || status=1;) \
	$(STRESS_SIM) 2>&1 | tee $(CROSSINGS_OUT)/stress_ss_passive.log || status=1; \
	$(PYTHON) python/run_record.py --target crossings --to doc/crossings.md \
		$(foreach corner,$(CROSSING_CORNERS),--run $(CROSSINGS_OUT)/$(corner) "$(CROSSINGS_SIM)") \
		--run $(CROSSINGS_OUT)/stress_ss_passive "$(STRESS_SIM)" || status=1; \
	exit $$status

mismatch: setup layout
	mkdir -p $(MISMATCH_OUT)
	status=0; \
	$(MISMATCH_SIM) 2>&1 | tee $(MISMATCH_OUT)/wake_ss_cold.log || status=1; \
	$(PYTHON) python/run_record.py --target mismatch --to doc/mismatch.md \
		--run $(MISMATCH_OUT)/wake_ss_cold "$(MISMATCH_SIM)" || status=1; \
	exit $$status

# Layout picture for the documents
.PHONY: layout-plot
layout-plot: setup layout
	$(PYTHON) layout/plot_layout.py build/layout/calboost_pump_core.gds doc/pump_core_layout.png --width 700

# Stock ORFS flow on the sequencer, with route violations and slack at each corner
.PHONY: flow
flow:
	bash flow/run.sh

# Outside CI: the model's long runs at each corner's fitted parameters, and every picture in doc/
DOC_CORNERS := tt ss_cold ff_hot
MODEL_OUT := build/model
MODEL_RECORDS_OUT := build/model_records
PLOTS_OUT := build/plots
MODEL_SIM = signoff sim $(CONFIG) model --corner $(corner) -j $(SIM_CORES) --out $(MODEL_OUT)/$(corner)
PLOTS_SIM = signoff sim $(CONFIG) wake --corner $(corner) -j $(SIM_CORES) --out $(PLOTS_OUT)/$(corner)

# Steps that both targets run, each setting status to 1 when it fails. They are not a sub-make,
# since make -n runs a recipe line that calls $(MAKE), sims and all.
MODEL_RECORDS_STEPS = mkdir -p $(MODEL_OUT); \
	$(foreach corner,$(DOC_CORNERS),$(MODEL_SIM) 2>&1 | tee $(MODEL_OUT)/$(corner).log || status=1;) \
	$(PYTHON) python/model_records.py --to doc/model_records.md --out $(MODEL_RECORDS_OUT) \
	$(foreach corner,$(DOC_CORNERS),--parameters $(MODEL_OUT)/$(corner)/spec/model/$(corner)/model_parameters.json "$(MODEL_SIM)") \
	|| status=1;

.PHONY: model-records doc-plots

# The record and the pictures are written even when a run fails, and the target then fails.
model-records doc-plots: SHELL := /bin/bash
model-records doc-plots: .SHELLFLAGS := -o pipefail -c

model-records: setup layout
	status=0; \
	$(MODEL_RECORDS_STEPS) \
	exit $$status

# The model records run as steps rather than as a prerequisite, so that a failed model run still
# leaves the other pictures drawn.
doc-plots: layout-plot
	status=0; \
	$(MODEL_RECORDS_STEPS) \
	mkdir -p $(PLOTS_OUT); \
	$(foreach corner,$(DOC_CORNERS),$(PLOTS_SIM) 2>&1 | tee $(PLOTS_OUT)/$(corner).log || status=1;) \
	$(PYTHON) python/plot_wake.py $(PLOTS_OUT)/tt doc/wake_tt.png || status=1; \
	$(PYTHON) python/plot_datasheet.py --wake $(PLOTS_OUT) --records $(MODEL_RECORDS_OUT) --to doc || status=1; \
	exit $$status
