# Control logic on ASAP7

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM     = asap7
export DESIGN_NAME  = sinter_ctrl
export ASAP7_USE_VT = LVT

# Read the RTL with read_slang, as the project's own synthesis check does
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraints.sdc

# Map at the slow corner and aim ABC at the divider clock, the faster of the two
export CORNER                 = WC
export ABC_CLOCK_PERIOD_IN_PS = 1000

# Time and repair both library corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.62

# Place for wire length alone, since both clocks have ample slack
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Keep each leaf of the clock tree within the SDC's fanout of 20
export CTS_CLUSTER_SIZE = 16

# Repair margins in ps
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# Repair after the tree with port delays that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SINTER_SDC             = $(SDC_FILE)

# Reuse the access points that global routing computed. The router would
# otherwise compute them again, about 4 CPU-minutes on this block.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# Leave out the stage reports and the supply drop analysis, which no figure uses
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
