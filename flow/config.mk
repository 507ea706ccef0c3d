# Numira control logic on sky130hd

export NUMIRA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export NUMIRA_ROOT := $(abspath $(NUMIRA_FLOW)/..)

export DESIGN_NAME = numira_ctrl
export DESIGN_NICKNAME = numira_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(NUMIRA_ROOT)/rtl/numira_*.sv))
export SDC_FILE = $(NUMIRA_FLOW)/numira_ctrl.sdc

# Slow and fast corners for repair and timing
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Join the kept delay cells to the supplies, which global_connect skips
export POST_PDN_TCL = $(NUMIRA_FLOW)/post_pdn.tcl

# Repair timing after the tree with the port budgets taken from it.
# The flow unsets SDC_FILE before this step, so the hook reads NUMIRA_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export NUMIRA_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(NUMIRA_FLOW)/post_cts.tcl

export NUM_CORES ?= 3
