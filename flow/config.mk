export CONTROL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(CONTROL_FLOW_DIR)/..)

export DESIGN_NAME = fervane_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/fervane_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS = --threads 1
export SDC_FILE = $(CONTROL_FLOW_DIR)/fervane_ctrl.sdc
export CONTROL_SDC = $(SDC_FILE)

# synthesis
# ABC takes its delay target in picoseconds, but the stock flow copies the
# SDC's period, which is in nanoseconds here, so the 1 us period is given.
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA = 1

# corners
# The logic sees 1.57 V at its worst (1.62 V less the header drop). The
# closest slow view at or below that is 1.44 V at -40 C, which is slower
# than the 1.40 V view at 100 C because of temperature inversion. At 1.95 V
# the -40 C view is the faster one.
ifeq ($(PDK_ROOT),)
  $(error PDK_ROOT is not set)
endif
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.70

# timing repair
# Repair after the tree is built, against port delays that follow the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROL_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# final report
export POST_FINAL_REPORT_TCL = $(CONTROL_FLOW_DIR)/final_report.tcl
