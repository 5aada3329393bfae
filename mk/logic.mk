# COSIM LIBRARY
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/osc_counter_cosim.so
COSIM_RTL := rtl/osc_counter.sv rtl/osc_counter_cosim.sv

.PHONY: cosim readout

cosim: $(COSIM_LIB)

# vlnggen names its library after the first source ending in .v and ignores
# .sv files, so the wrapper is linked in under a .v name.
$(COSIM_LIB): $(COSIM_RTL) mk/logic.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(CURDIR)/rtl/osc_counter_cosim.sv $(COSIM_DIR)/osc_counter_cosim.v
	cd $(COSIM_DIR) && ngspice -- vlnggen --top-module osc_counter_cosim \
		osc_counter_cosim.v $(CURDIR)/rtl/osc_counter.sv </dev/null
	test -s $@

# READOUT BENCH
# The deck carries no models, as signoff supplies them, so the run deck gets the kit's tt section
# after its title line. The .spiceinit lets ngspice find the cells from the run folder.
PDK_ROOT ?= /opt/pdk
READOUT_DIR := build/readout
READOUT_MODELS ?= .lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt

readout: $(COSIM_LIB)
	rm -rf $(READOUT_DIR)
	mkdir -p $(READOUT_DIR)
	printf '%s\n' 'set num_threads=1' "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )" \
		>$(READOUT_DIR)/.spiceinit
	{ sed -n 1p benches/readout.sp; \
	  printf '%s\n' '$(READOUT_MODELS)' '.temp 27' '.param vdd=1.8'; \
	  sed 1d benches/readout.sp; } >$(READOUT_DIR)/readout.sp
	cd $(READOUT_DIR) && ROOT=$(CURDIR) ngspice -b readout.sp \
		>readout.log 2>&1 </dev/null; status=$$?; grep -E "^(count|done|timeout_count|timeout_done) = " readout.log; exit $$status
	grep -Eq '^count = (97|98|99)$$' $(READOUT_DIR)/readout.log
	grep -q '^done = 1$$' $(READOUT_DIR)/readout.log
	grep -q '^timeout_count = 0$$' $(READOUT_DIR)/readout.log
	grep -q '^timeout_done = 1$$' $(READOUT_DIR)/readout.log

# LOGIC SIGN-OFF BENCHES
# The same scripts that signoff runs as command benches, each in its own folder under build/.
# Here a failure count or an unknown output above zero also fails the target.
.PHONY: logic-bench logic-reset logic-flow

logic-bench:
	rm -rf build/logic
	SIGNOFF_DIR=$(CURDIR)/build/logic bash tb/logic.sh
	grep -q '^failures = 0$$' build/logic/run.log

logic-reset:
	rm -rf build/reset
	SIGNOFF_DIR=$(CURDIR)/build/reset bash tb/reset.sh
	grep -q '^unknown_outputs = 0$$' build/reset/run.log

logic-flow:
	rm -rf build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow bash flow/run.sh
