export DESIGN_NAME = freq_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/freq_counter.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# the cold views bind at both ends, ss being slower at -40 C than at 100 C at this supply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

export NUM_CORES = 1

# tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl
