# ----------------------------------------------------------------------------
# config.mk  Flow settings of the search logic on sky130hd
# ----------------------------------------------------------------------------
# Read by make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk, with
# WORK_HOME set outside the source tree (taflo/flow.py does both).

FLOW_DIR   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TAFLO_ROOT := $(abspath $(FLOW_DIR)/..)
RTL_DIR    ?= $(TAFLO_ROOT)/rtl
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME     = taflo_search
export DESIGN_NICKNAME = taflo_search
export PLATFORM        = sky130hd

# Sources
# The RTL's latch and AND gate give way to the kit's clock gate cell.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(filter-out %/taflo_clock_gate.sv,$(sort $(wildcard $(RTL_DIR)/*.sv))) \
                            $(FLOW_DIR)/taflo_clock_gate.v
export VERILOG_DEFINES    = -DOPENROAD_CLKGATE
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Corners
# Take the kit's views nearest outside 1.62 to 1.98 V and 0 to 70 C (it has
# none above 1.95 V). At 1.60 V the cells are slower at -40 C than at 100 C,
# and at 1.95 V the flops' clock to output is shortest at -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Timing repair
export HOLD_SLACK_MARGIN = 0.15

# Per-corner slack for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
