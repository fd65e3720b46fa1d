export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT)/rtl/sequencer.sv
export SDC_FILE      = $(PROJECT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# a few tens of cells: one power strap pitch each way, low utilisation
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 65.28
export PLACE_DENSITY = 0.35

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1
