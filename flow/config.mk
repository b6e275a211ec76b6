# ------------------------------------------------------------------------
# config.mk  ORFS design configuration of rowsieve_bist
# ------------------------------------------------------------------------

FLOW_DIR                      := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR                      := $(abspath $(FLOW_DIR)..)

export DESIGN_NAME            = rowsieve_bist
export PLATFORM               = sky130hd

export VERILOG_FILES          = $(ROOT_DIR)/rtl/rowsieve_bist.sv
export SDC_FILE               = $(FLOW_DIR)constraint.sdc

# The CTS step no longer sees SDC_FILE, so post_cts.tcl reads this copy
export ROWSIEVE_SDC           = $(SDC_FILE)

export SYNTH_HDL_FRONTEND     = slang

# The SDC's period is in ns and ORFS would hand it to abc as ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------

# The kit's logic libraries stop at 100 C and 1.95 V, so ss_100C_1v60 stands
# in for 125 C and ff_n40C_1v95 for 1.98 V. ss_n40C_1v60 is repaired and timed
# too, because its rising delays are the slower ones.
LIB_DIR                       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS                = slow_hot slow_cold fast
export SLOW_HOT_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES         = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------
# floorplan and repair
# ------------------------------------------------------------------------

export CORE_UTILIZATION       = 35
export PLACE_DENSITY          = 0.55

export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
