# ----------------------------------------------------------------------
# config.mk   ORFS settings of stepfir_ctrl on sky130hd
# ----------------------------------------------------------------------

CTRL_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
LIBERTY_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------
export DESIGN_NAME        = stepfir_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(CTRL_ROOT)/rtl/stepfir_ctrl.sv
export SDC_FILE           = $(CTRL_ROOT)/flow/stepfir_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50

# ----------------------------------------------------------------------
# Timing repair at both corners
# ----------------------------------------------------------------------
# Port delays count from sclk at the pin, where the SPI master's budgets
# are given, so the stock repair after the clock tree is kept and the SDC
# is not read again there.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

export NUM_CORES = 2
