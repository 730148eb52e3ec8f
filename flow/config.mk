export DESIGN_NAME = wake_ctrl
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/wake_ctrl.sdc

# The stock flow drops SDC_FILE before CTS, so the hook finds it here
export WAKE_CTRL_SDC = $(SDC_FILE)

# CORNERS
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
