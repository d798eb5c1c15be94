# spwm_logic on sky130hd
export DESIGN_NAME = spwm_logic
export DESIGN_NICKNAME = spwm_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/spwm_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# timing corners
# The slow corner is the ss_cold supply rounded down to a Liberty view, and
# the fast one is the fastest view at 1.95 V.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The die is set by the power grid's stripe pitch of about 27 um, not by the
# cell area, which is a few hundred um2.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
