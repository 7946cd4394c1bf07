# -----------------------------------------------------------------------------
# config.mk            Sequencer settings for the stock ORFS flow
# -----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ROOT_DIR)/flow/constraint.sdc

# The SDC is read again after the clock tree is built, when SDC_FILE is
# no longer set, so its path is passed under a name of the flow's own.
export SEQUENCER_SDC      = $(SDC_FILE)

# Corners
# The flow repairs both corners at once, and run.sh times the same pair after
# routing. The slow view is the cold one, as for the macro's ss_cold corner.
# It is also the slower of the two ss views at 1.60 V for these flip-flops
# (dfstp_1 into 25 fF, 0.24 ns more than ss_100C_1v60 in OpenSTA).
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export CORE_MARGIN        = 2

# Timing repair
# Hold is repaired with 100 ps to spare, because the flow's last estimate
# was within 25 ps of the routed timing on a small block.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ROOT_DIR)/flow/post_cts.tcl
