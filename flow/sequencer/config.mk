# Sequencer on sky130hd

SEQUENCER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = clusterd_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/clusterd_sequencer.sv
export SDC_FILE           = $(SEQUENCER_ROOT)/flow/sequencer/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Small die, a little over one power strap pitch on each side
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# Pad the tie cell in every stage that legalises the placement
PADDING_TCL := $(SEQUENCER_ROOT)/flow/sequencer/padding.tcl
export PRE_DETAIL_PLACE_TCL             = $(PADDING_TCL)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PADDING_TCL)
export PRE_CTS_TCL                      = $(PADDING_TCL)
export PRE_GLOBAL_ROUTE_TCL             = $(PADDING_TCL)

# Repair and time at the slow and fast ends of dvdd (1.62 to 1.98 V, -40 to 125 C)
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
