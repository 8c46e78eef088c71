# hogard_ctrl on sky130hd through the stock flow
# flow/run.py sets DESIGN_CONFIG, HOGARD_RTL and WORK_HOME.

HOGARD_FLOW_DIR = $(dir $(DESIGN_CONFIG))

export DESIGN_NAME     = hogard_ctrl
export DESIGN_NICKNAME = hogard_ctrl
export PLATFORM        = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(HOGARD_RTL)
export SDC_FILE           = $(HOGARD_FLOW_DIR)hogard_ctrl.sdc

# Timing corners
# The slow library runs at 1.60 V and 100 C and the fast one at 1.95 V and -40 C, both beyond
# the supply range of 1.71 to 1.89 V. The kit has no library at 125 C.
LIBERTY_DIR             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan and placement
# A site of space beside every cell eases the router's met1 access and keeps conb_1 clear of
# its neighbours' poly contacts (npc.2).
export CORE_UTILIZATION                   = 30
export PLACE_DENSITY                      = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Synthesis for area, against the fastest clock in ps
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 5500

# Report each corner's slack after the flow's own final report
export POST_FINAL_REPORT_TCL = $(HOGARD_FLOW_DIR)final.tcl
