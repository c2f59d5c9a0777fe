export DESIGN_NAME = thiquad_ctrl
export DESIGN_NICKNAME = thiquad
export PLATFORM = sky130hd

# SOURCES
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
include $(PROJECT_ROOT)/rtl/rtl.mk

export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/,$(RTL_SOURCES))
export SYNTH_HDL_FRONTEND = slang
export YOSYS_FLAGS = -v 3 -m slang

# CONSTRAINTS
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# The flow unsets SDC_FILE after synthesis, and flow/post_cts.tcl reads the SDC again
export THIQUAD_SDC = $(SDC_FILE)
# The flow reads the first -period of the SDC as picoseconds, and sky130hd times in ns
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ADDERS
# The kit's full-adder cells are not used: mapped from the filter's sums they form ripple chains
# that were about 12 ns slower at the slow corner than the gates ABC maps the prefix adders to
export ADDER_MAP_FILE =

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.50
# Padding keeps neighbouring cells' pins apart. Pin access, which the flow runs three times, then
# needs about half the CPU it did without, and detailed routing starts from fewer met1 shorts.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE
# Port budgets count from the tree's mean arrival, so timing is repaired once the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
