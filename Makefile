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
