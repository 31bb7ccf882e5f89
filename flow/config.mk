export DESIGN_NAME = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.7

# TIMING REPAIR
# The port delays count from the clock's mean arrival at the registers, so the
# constraints are read again once the tree exists and repair runs after that.
# The stock flow unsets SDC_FILE before clock tree synthesis.
export SAR_CAL_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Hold is repaired to 0.2 ns because the routed logic, timed one corner at a
# time on extracted parasitics, keeps less than the flow's own estimate.
export HOLD_SLACK_MARGIN = 0.2
