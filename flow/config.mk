export DESIGN_NAME = sulag_ctrl
export DESIGN_NICKNAME = sulag_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(SULAG_ROOT)/rtl/sulag_ctrl.sv
export SDC_FILE = $(SULAG_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# SLOW AND FAST CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
