# Decimator on the stock flow

export DESIGN_NAME     = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DECIMATOR_ROOT)/rtl/decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DECIMATOR_SDC)

# Synthesise for area, since the 97.66 ns period leaves ample room
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 97656

# Repair at the slow and fast corners that the report reads
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# Repair a little past the limits
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Repair after the tree in POST_CTS_TCL, once the port delays follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DECIMATOR_ROOT)/flow/post_cts.tcl
