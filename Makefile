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
CROSSINGS_SIM = signoff sim bench/crossings.toml wake detector cycle regulate --corner $(corner) --samples 0 -j $(SIM_CORES) --out $(CROSSINGS_OUT)/$(corner)
STRESS_SIM := signoff sim bench/crossings.toml stress --corner ss_passive -j $(SIM_CORES) --out $(CROSSINGS_OUT)/stress_ss_passive
MISMATCH_SIM := signoff sim bench/mismatch.toml wake --corner ss_cold --samples 10 -j $(SIM_CORES) --out $(MISMATCH_OUT)/wake_ss_cold
MISMATCH_REG_LOW := signoff sim bench/mismatch.toml regulate --corner ss_cold --at vdd=1.08 --samples 10 -j $(SIM_CORES) --out $(MISMATCH_OUT)/regulate_ss_cold
MISMATCH_REG_HIGH := signoff sim bench/mismatch.toml regulate --corner ff_hot --at vdd=1.32 --samples 10 -j $(SIM_CORES) --out $(MISMATCH_OUT)/regulate_ff_hot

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
	$(MISMATCH_REG_LOW) 2>&1 | tee $(MISMATCH_OUT)/regulate_ss_cold.log || status=1; \
	$(MISMATCH_REG_HIGH) 2>&1 | tee $(MISMATCH_OUT)/regulate_ff_hot.log || status=1; \
	$(PYTHON) python/run_record.py --target mismatch --to doc/mismatch.md \
		--run $(MISMATCH_OUT)/wake_ss_cold "$(MISMATCH_SIM)" \
		--run $(MISMATCH_OUT)/regulate_ss_cold "$(MISMATCH_REG_LOW)" \
		--run $(MISMATCH_OUT)/regulate_ff_hot "$(MISMATCH_REG_HIGH)" || status=1; \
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

# Outside CI: 300 fixed-seed mismatch samples of the detector bench at each corner
DETECTOR_MISMATCH_CORNERS := tt ss_cold ff_hot
DETECTOR_MISMATCH_SAMPLES := 300
DETECTOR_MISMATCH_OUT := build/detector_mismatch
DETECTOR_MISMATCH_SIM = signoff sim $(CONFIG) detector --corner $(corner) --samples $(DETECTOR_MISMATCH_SAMPLES) -j $(SIM_CORES) --out $(DETECTOR_MISMATCH_OUT)/$(corner)

.PHONY: detector-mismatch

# One sim a corner, as for the crossings. The record is written even when a run fails, and the target then fails.
detector-mismatch: SHELL := /bin/bash
detector-mismatch: .SHELLFLAGS := -o pipefail -c

detector-mismatch: setup
	mkdir -p $(DETECTOR_MISMATCH_OUT)
	status=0; \
	$(foreach corner,$(DETECTOR_MISMATCH_CORNERS),$(DETECTOR_MISMATCH_SIM) 2>&1 | tee $(DETECTOR_MISMATCH_OUT)/$(corner).log || status=1;) \
	$(PYTHON) python/detector_mismatch.py --to doc/detector_mismatch.md --samples $(DETECTOR_MISMATCH_SAMPLES) \
		$(foreach corner,$(DETECTOR_MISMATCH_CORNERS),--run $(corner) $(DETECTOR_MISMATCH_OUT)/$(corner) "$(DETECTOR_MISMATCH_SIM)") \
		|| status=1; \
	exit $$status

# Outside CI: the regulator's loop gain through the behavioural pump model at each corner, VDD 1.32 V.
# The model takes R_EQ, C_EQ and its gain (GAIN less one) as fitted at each corner, from the calboost model records (Runs).
LOOP_GAIN_OUT := build/loop_gain
LOOP_GAIN_PUMP_tt := --at r_eq=10348 --at c_eq=5.609p --at pump_gain=1.8514
LOOP_GAIN_PUMP_ss_cold := --at r_eq=12330 --at c_eq=5.223p --at pump_gain=1.8528
LOOP_GAIN_PUMP_ff_hot := --at r_eq=9564 --at c_eq=6.229p --at pump_gain=1.8474
LOOP_GAIN_SIM = signoff sim $(CONFIG) loopgain --corner $(corner) --at vdd=1.32 $(LOOP_GAIN_PUMP_$(corner)) --out $(LOOP_GAIN_OUT)/$(corner)

.PHONY: loop-gain

# The record is written even when a run fails, and the target then fails.
loop-gain: SHELL := /bin/bash
loop-gain: .SHELLFLAGS := -o pipefail -c

loop-gain: setup
	mkdir -p $(LOOP_GAIN_OUT)
	status=0; \
	$(foreach corner,$(DOC_CORNERS),$(LOOP_GAIN_SIM) 2>&1 | tee $(LOOP_GAIN_OUT)/$(corner).log || status=1;) \
	$(PYTHON) python/loop_gain.py --to doc/loop_gain.md \
		$(foreach corner,$(DOC_CORNERS),--run $(corner) $(LOOP_GAIN_OUT)/$(corner).log "$(LOOP_GAIN_SIM)") \
		|| status=1; \
	exit $$status

# Outside CI: load and line regulation of the regulated mode at tt, from the regulate deck
REGULATION_OUT := build/regulation
REGULATION_SIM := signoff sim bench/regulation.toml regulate --corner tt -j $(SIM_CORES) --out $(REGULATION_OUT)/tt

.PHONY: regulation

regulation: SHELL := /bin/bash
regulation: .SHELLFLAGS := -o pipefail -c

regulation: setup layout
	mkdir -p $(REGULATION_OUT)
	status=0; \
	$(REGULATION_SIM) 2>&1 | tee $(REGULATION_OUT)/tt.log || status=1; \
	$(PYTHON) python/run_record.py --target regulation --to doc/regulation.md \
		--run $(REGULATION_OUT)/tt "$(REGULATION_SIM)" || status=1; \
	exit $$status

# Outside CI: the model with REG high against the regulate bench's transistors, at each corner's fitted
# parameters. The model runs are those of model-records, and the regulate runs are one sim a corner.
REGULATE_OUT := build/model_regulated
REGULATE_SIM = signoff sim $(CONFIG) regulate --corner $(corner) -j $(SIM_CORES) --out $(REGULATE_OUT)/$(corner)

.PHONY: model-regulated

# The record is written even when a run fails, and the target then fails.
model-regulated: SHELL := /bin/bash
model-regulated: .SHELLFLAGS := -o pipefail -c

model-regulated: setup layout
	mkdir -p $(MODEL_OUT) $(REGULATE_OUT)
	status=0; \
	$(foreach corner,$(DOC_CORNERS),$(MODEL_SIM) 2>&1 | tee $(MODEL_OUT)/$(corner).log || status=1;) \
	$(foreach corner,$(DOC_CORNERS),$(REGULATE_SIM) 2>&1 | tee $(REGULATE_OUT)/$(corner).log || status=1;) \
	$(PYTHON) python/model_regulated.py --to doc/model_regulated.md --out $(REGULATE_OUT)/icarus \
		$(foreach corner,$(DOC_CORNERS),--model $(corner) $(MODEL_OUT)/$(corner) "$(MODEL_SIM)" \
		--regulate $(corner) $(REGULATE_OUT)/$(corner) "$(REGULATE_SIM)") \
		|| status=1; \
	$(PYTHON) python/plot_datasheet.py --regulate $(REGULATE_OUT)/tt --to doc || status=1; \
	exit $$status

# Outside CI: the model records, the regulated model record and the datasheet's pictures from a whole signoff
# run that has finished (make signoff, or CI's clean clone), without simulating again
SIGNOFF_RUN ?= build/signoff/calboost
SIGNOFF_RUN_COMMAND := signoff run $(CONFIG)

.PHONY: records-from-run

records-from-run: SHELL := /bin/bash

records-from-run: setup
	status=0; \
	$(PYTHON) python/model_records.py --to doc/model_records.md --out $(MODEL_RECORDS_OUT) \
		$(foreach corner,$(DOC_CORNERS),--parameters $(SIGNOFF_RUN)/spec/model/$(corner)/model_parameters.json "$(SIGNOFF_RUN_COMMAND)") \
		|| status=1; \
	$(PYTHON) python/model_regulated.py --to doc/model_regulated.md --out $(REGULATE_OUT)/icarus \
		$(foreach corner,$(DOC_CORNERS),--model $(corner) $(SIGNOFF_RUN) "$(SIGNOFF_RUN_COMMAND)" \
		--regulate $(corner) $(SIGNOFF_RUN) "$(SIGNOFF_RUN_COMMAND)") \
		|| status=1; \
	$(PYTHON) python/plot_datasheet.py --wake $(SIGNOFF_RUN) --records $(MODEL_RECORDS_OUT) --regulate $(SIGNOFF_RUN) \
		--to doc || status=1; \
	exit $$status
