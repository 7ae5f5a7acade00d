# ------------------------------------------------------------------ #
# config.mk  Stock flow settings for phekey_seq on sky130hd           #
# ------------------------------------------------------------------ #

export DESIGN_NAME        = phekey_seq
export DESIGN_NICKNAME    = phekey_seq
export PLATFORM           = sky130hd

export PHEKEY_FLOW        := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))/
export VERILOG_FILES      = $(PHEKEY_FLOW)../rtl/phekey_seq.sv
export SDC_FILE           = $(PHEKEY_FLOW)phekey_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# abc maps for the read clock; the flow would take the first period in the SDC
export ABC_CLOCK_PERIOD_IN_PS = 20000

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# timing at both Liberty corners
LIB_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# conb_1 padding before every legalisation
PADDING                   = $(PHEKEY_FLOW)padding.tcl
export PRE_DETAIL_PLACE_TCL           = $(PADDING)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PADDING)
export PRE_CTS_TCL                    = $(PADDING)
export PRE_GLOBAL_ROUTE_TCL           = $(PADDING)

export OR_SEED            = 7
