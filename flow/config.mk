FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = empstat_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/empstat_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The CTS hook reads the SDC again, when SDC_FILE is no longer set.
export EMPSTAT_SDC = $(SDC_FILE)

# CORNERS
# The kit's fastest view is at 1.95 V, 30 mV under the top of the supply range, and the hold
# margin below is there to cover that step.
PDK_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The 37 flip-flops and their logic take about 2,200 um2 after synthesis. A fixed core of
# 70 um a side holds them at about half of its area, leaves room for the 24 pins, and
# keeps the whole flow near two minutes.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.06 5.44 74.98 73.44

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
