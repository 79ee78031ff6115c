# band_select on sky130hd

export DESIGN_NAME = band_select
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/band_select.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Read the SystemVerilog with slang, which is built into this yosys
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Repair at both corners of the kit
export LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.2

# Repair after the tree in a script of our own, because the port budgets move once the clock is propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export BAND_SELECT_SDC = $(DESIGN_DIR)/constraint.sdc
