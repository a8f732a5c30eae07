# SAR logic on sky130hd

export AMESAR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export AMESAR_ROOT := $(abspath $(AMESAR_FLOW)/..)

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(AMESAR_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(AMESAR_FLOW)/constraint.sdc

# Time the corners nearest the logic supply's 1.62 to 1.98 V. The kit's hd Liberty stops at 1.60 V
# (slow) and 1.95 V (fast), and its hot and cold ends lie outside 0 to 85 C.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# Timing repair
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# The port budgets count from the clock tree, so timing is repaired after the tree is built and the
# SDC read again, not by the stock repair inside clock tree synthesis. The flow unsets SDC_FILE by
# then, so the path travels as CONSTRAINT_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AMESAR_FLOW)/post_cts.tcl
export CONSTRAINT_SDC = $(SDC_FILE)

export NUM_CORES = 4
