# DESIGN
export DESIGN_NAME     = wadrail_trim
export DESIGN_NICKNAME = wadrail_trim
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(WADRAIL_ROOT)/rtl/wadrail_trim.sv
export SDC_FILE           = $(WADRAIL_ROOT)/flow/wadrail_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
# The core is left sparse because the detailed router then needs half the time it takes on a 50 um core.
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10.12 10.88 69.92 68.0
export PLACE_DENSITY = 0.35
