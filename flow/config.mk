# Trim logic through the stock flow; run.sh sets LDO_ROOT and WORK_HOME
export DESIGN_NAME     = ldo_trim_ctrl
export DESIGN_NICKNAME = ldo_trim_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(LDO_ROOT)/rtl/ldo_trim_ctrl.sv
export SDC_FILE      = $(LDO_ROOT)/flow/constraint.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Timing corners. The kit's hd Liberty has no view at 125 C or 1.98 V, so these are the nearest: 1.60 V at 100 C
# for slow and 1.95 V at -40 C for fast.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

export OR_SEED = 1
