# Stock OpenROAD flow settings for the wake-up sequencer
flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = wake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/wake_seq.sv
export SDC_FILE = $(flow_dir)/wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both ends of the library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The stock grid stops with PDN-0185 on a core narrower than about 54 um, where its
# TopMetal1 stripes find no room.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.6

# The library's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid. An empty FASTROUTE_TCL lets the
# flow take ROUTING_LAYER_ADJUSTMENT instead of the platform's 0.05.
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export POST_FINAL_REPORT_TCL = $(flow_dir)/reports.tcl
