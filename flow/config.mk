# ==============================================================================
# config.mk  OpenROAD flow settings of lt_ctrl on sky130hd
# ==============================================================================

export DESIGN_NAME        = lt_ctrl
export DESIGN_NICKNAME    = lt_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(LADDERTRIP_ROOT)/rtl/lt_ctrl.sv
export SDC_FILE           = $(LADDERTRIP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6

# Repair at the slow and the fast corner, with a little hold margin
LIB_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
