FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = osc_counter
export DESIGN_NICKNAME = osc_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/osc_counter.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Slow is cold at the low supply and fast is cold at the high supply, the two ends of the
# specification's range that the kit's Liberty covers.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.4

export SYNTH_ARGS = -noabc
