# tafbiquad: builds, benches and tests

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build cells layout draw picture test signoff unit typical count-factor crossings clean

all: build

include mk/logic.mk

build: cells cosim layout

# CELLS
# bias_dac.spice is typed out by its script and committed, so the build checks that they agree.
cells:
	$(PYTHON) cells/bias_dac.py
	git diff --exit-code -- cells/bias_dac.spice

# LAYOUT
# The core and its OTAs are drawn by Magic in batch into build/layout, as .mag files and one GDS.
# The configurations simulate Magic's extraction with each device's fingers joined again
# (layout/merge_fingers.py), because one device a finger made the transients eight times slower.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: draw
	rm -rf build/extracted
	signoff extract layout/extract.toml biquad_core
	$(PYTHON) layout/merge_fingers.py build/extracted/biquad_core.spice build/extracted/biquad_core_merged.spice

draw:
	rm -rf build/layout
	mkdir -p build
	$(MAGIC) layout/build.tcl </dev/null >build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@if grep -q "^Error" build/layout.log; then grep "^Error" build/layout.log; exit 1; fi
	test -s build/layout/biquad_core.gds

# doc/biquad_core_layout.png is drawn from the GDS by KLayout and committed.
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/biquad_core.gds doc/biquad_core_layout.png

# TESTS
test: build unit readout signoff

unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because the small ones use few cores, and their logs print
# in order once all have finished. The whole circuit's configuration holds the longest chain of
# benches and then its faults, so the others run at a lower priority and fill the cores it leaves.
LONGEST_CONFIG := signoff/tafbiquad.toml

signoff: build
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  priority=5; [ $$config = $(LONGEST_CONFIG) ] && priority=0; \
	  ( nice -n $$priority signoff run $$config >build/logs/$$name.log 2>&1; \
	    echo $$? >build/logs/$$name.status ) & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# WHOLE CIRCUIT AT TYPICAL
typical: build
	signoff sim signoff/tafbiquad.toml filter --corner tt

# TYPICAL COUNT FACTOR
# Regenerates benches/count_factor.txt from a typical test-mode run. Commit the result.
FACTOR_RUN := build/signoff/tafbiquad.sim.testmode/spec/testmode/tt

count-factor: build
	-signoff sim signoff/tafbiquad.toml testmode --corner tt
	$(PYTHON) -m measure.count_factor --dir $(FACTOR_RUN) --edges osc.txt \
		--fc-hz $$(cat $(FACTOR_RUN)/trimmed_fc_hz.txt) --out benches/count_factor.txt

clean:
	rm -rf build

# CROSSINGS
# Each block's shortest bench once at the crossings that the ranges allow, outside CI. Slow and
# cold is the locked ss corner and fast and hot at low supply is ff at 1.62 V. The passives
# crossings are the corners of signoff/crossings.toml, which judges only the trim bench in CI, so
# the other benches are added to a copy of it under build/. The two configurations run side by
# side, each corner after the other, because a run empties its bench's folder. Results go to
# build/crossings/summary.txt and are recorded in doc/crossings.rst.
CROSSING_BENCHES := trim gain im3 startup testmode startmargin

crossings: build
	rm -rf build/crossings
	mkdir -p build/crossings
	$(PYTHON) benches/sweep_config.py signoff/crossings.toml signoff/tafbiquad.toml \
		$(filter-out trim,$(CROSSING_BENCHES)) >build/crossings/sweep.toml
	benches/crossings.sh signoff/tafbiquad.toml "ss ff:vdd=1.62" "$(CROSSING_BENCHES)" \
		>build/crossings/locked.txt & \
	benches/crossings.sh build/crossings/sweep.toml "ss_low ff_high" "$(CROSSING_BENCHES)" \
		>build/crossings/passives.txt & \
	wait
	cat build/crossings/locked.txt build/crossings/passives.txt | tee build/crossings/summary.txt

# DATASHEET
# Writes the generated part of doc/datasheet.md and its plots in doc/ from one sign-off run. RUN is
# the run's folder (build/signoff after make test, or single signoff sim folders) and COMMIT the
# commit it ran on, which the datasheet names. Commit the results.
.PHONY: datasheet

RUN ?= build/signoff

datasheet:
	@test -n "$(COMMIT)" || { echo "make datasheet: give COMMIT, the commit of the run in $(RUN)"; exit 1; }
	$(PYTHON) doc/datasheet.py --commit $(COMMIT) $(RUN)

# MODEL RECORDS
# Records too long for CI, from the model with the block parameters that signoff sim makes at each
# corner or mismatch sample. Each run's parameter files are copied out of its folder, because the
# next run empties it. Results go to build/model_records/*.txt and are recorded in doc/model.rst.
MODEL_DIR := build/model_records
MODEL_CORNERS := ss tt ff
MODEL_CROSSINGS := ss_low ff_high ff_high_lv
MODEL_SAMPLES := 3
MODEL_SEED := 11

.PHONY: model-records model-corners model-im3 model-count model-trim

model-records: model-im3 model-count model-trim

# One model run at each corner and crossing, trim search included. A run that fails leaves its
# log and no parameter file, so the records below fail on it.
model-corners: build
	rm -rf $(MODEL_DIR)/corners
	mkdir -p $(MODEL_DIR)/corners
	$(PYTHON) benches/sweep_config.py signoff/crossings.toml signoff/tafbiquad.toml model \
		>$(MODEL_DIR)/crossings.toml
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/tafbiquad.toml model --corner $$corner >$(MODEL_DIR)/corners/$$corner.log 2>&1; \
	  cp build/signoff/tafbiquad.sim.model/spec/model/$$corner/model_trimmed.json \
		$(MODEL_DIR)/corners/$$corner.json || true; \
	  cp build/signoff/tafbiquad.sim.model/spec/model/$$corner/command.log \
		$(MODEL_DIR)/corners/$$corner.figures || true; \
	done
	for corner in $(MODEL_CROSSINGS); do \
	  signoff sim $(MODEL_DIR)/crossings.toml model --corner $$corner >$(MODEL_DIR)/corners/$$corner.log 2>&1; \
	  cp build/signoff/crossings.sim.model/spec/model/$$corner/model_trimmed.json \
		$(MODEL_DIR)/corners/$$corner.json || true; \
	  cp build/signoff/crossings.sim.model/spec/model/$$corner/command.log \
		$(MODEL_DIR)/corners/$$corner.figures || true; \
	done
	grep -h "^model " $(MODEL_DIR)/corners/*.log | tee $(MODEL_DIR)/corners.txt

model-im3:
	$(PYTHON) -m model.records im3 $(foreach c,$(MODEL_CORNERS),$(c)=$(MODEL_DIR)/corners/$(c).json) \
		| tee $(MODEL_DIR)/im3.txt

model-count:
	$(PYTHON) -m model.records count \
		$(foreach c,$(MODEL_CORNERS) $(MODEL_CROSSINGS),$(c)=$(MODEL_DIR)/corners/$(c).json) \
		| tee $(MODEL_DIR)/count.txt

model-im3 model-count: model-corners

# Trim curve at nine codes at ss, nominal and on mismatch samples, model beside the transistors.
# -j 1 runs the samples one after the other, one ngspice run at a time.
model-trim: build
	rm -rf $(MODEL_DIR)/trim
	mkdir -p $(MODEL_DIR)/trim
	$(PYTHON) benches/sweep_config.py signoff/tafbiquad.toml benches/model_records.toml model_trim \
		>$(MODEL_DIR)/trim.toml
	-signoff sim -j 1 $(MODEL_DIR)/trim.toml model_trim --corner ss >$(MODEL_DIR)/trim/nominal.log 2>&1
	-signoff sim -j 1 $(MODEL_DIR)/trim.toml model_trim --corner ss --samples $(MODEL_SAMPLES) \
		--seed $(MODEL_SEED) >$(MODEL_DIR)/trim/samples.log 2>&1
	grep -h "^model_trim \|^row " $(MODEL_DIR)/trim/*.log | tee $(MODEL_DIR)/trim.txt
