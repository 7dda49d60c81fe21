# ---------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the controller
# ---------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = wetherm_ctrl
export DESIGN_NICKNAME = wetherm_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/wetherm_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 10 10 110 110

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
