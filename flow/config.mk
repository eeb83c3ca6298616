# ----------------------------------------------------------------------------
# config.mk   doura_ctrl through the stock OpenROAD flow on ASAP7
# ----------------------------------------------------------------------------
# Read by the flow's own Makefile (DESIGN_CONFIG); flow/flow.sh sets
# DOURA_ROOT and the run folder.

export PLATFORM    = asap7
export DESIGN_NAME = doura_ctrl

# The repository's RTL as it stands, read by read_slang inside Yosys
export VERILOG_FILES      = $(DOURA_ROOT)/rtl/doura_ctrl.sv $(DOURA_ROOT)/rtl/doura_dcc.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DOURA_ROOT)/flow/doura_ctrl.sdc

# Synthesis maps to the slow corner; placement, the tree and routing repair
# both corners, each with its own Liberty (SS 0.63 V 100 C, FF 0.77 V 0 C)
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Hold is repaired to 10 ps beyond zero so that the small moves of detailed
# routing do not reopen it; setup is repaired to zero
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0

# About 11,000 cells, 1,100 of them flops with asynchronous reset: a square
# core at 40% and an even spread leave the router room on M2 to M7
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

export NUM_CORES ?= $(shell nproc)
