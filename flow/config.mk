FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = osc_counter
export DESIGN_NICKNAME = osc_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/osc_counter.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The cells are slowest cold at 1.60 V (an inverter is about 20% slower there than at 100 C) and
# fastest hot at 1.95 V. The kit's nearest Liberty to 85 C is 100 C, a little faster still.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.4

export SYNTH_ARGS = -noabc
