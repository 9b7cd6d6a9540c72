TRIM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TRIM_ROOT := $(patsubst %/,%,$(dir $(TRIM_FLOW_DIR)))

# DESIGN
export DESIGN_NAME = dectrimxtal_trim
export DESIGN_NICKNAME = dectrimxtal_trim
export PLATFORM = sky130hd
export VERILOG_FILES = $(TRIM_ROOT)/rtl/dectrimxtal_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc

# SYNTHESIS
export ABC_CLOCK_PERIOD_IN_PS = 40000
export ABC_AREA = 1

# CORNERS
TRIM_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# Mapped for speed at 40% and a density of 0.60, the run took 6.7 CPU-minutes instead of
# about 5.5, most of it in pin access and detailed routing.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.50

# REPAIR
# The stock repair after CTS would see port budgets from before the tree. post_cts.tcl reads
# the SDC again and repairs, and the flow has unset SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_FLOW_DIR)/post_cts.tcl
export TRIM_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

export NUM_CORES = 2
