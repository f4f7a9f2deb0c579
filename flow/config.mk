# peltick_ctrl on sky130hd

export DESIGN_NAME = peltick_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PELTICK_ROOT)/rtl/peltick_ctrl.sv
export SDC_FILE      = $(PELTICK_ROOT)/flow/peltick_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# SLOW_LIB_FILES and FAST_LIB_FILES are given by flow/peltick_ctrl.sh, which times the same files at the end.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.6

# The clock tree is repaired in POST_CTS_TCL instead, once the clocks are propagated.
export SKIP_CTS_REPAIR_TIMING = 1
