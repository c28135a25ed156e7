export DESIGN_NAME     = chequad_ctrl
export DESIGN_NICKNAME = chequad_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(CHEQUAD_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CHEQUAD_ROOT)/flow/chequad_ctrl.sdc

# The flow drops SDC_FILE after synthesis, so the post-CTS hook reads the SDC under this name.
export CHEQUAD_SDC = $(CHEQUAD_ROOT)/flow/chequad_ctrl.sdc

# CORNERS
LIBERTY_DIR          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# TIMING REPAIR
# The tree is built first and the SDC read again, so that port budgets follow its arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CHEQUAD_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# REPORTS
export POST_FINAL_REPORT_TCL = $(CHEQUAD_ROOT)/flow/corner_slack.tcl
