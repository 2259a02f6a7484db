# Stock OpenROAD flow for the counter logic (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...)
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = pixel_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_RTL)
export SDC_FILE = $(FLOW_DIR)pixel_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 20000

# the flop of the netlist that the transistor benches simulate
export DONT_USE_CELLS = sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# A fixed die, so that the floorplan stays put as the logic grows. The core is 100 um wide and 20 um
# inside the die, as the kit's power ring wants it.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)keep_cells.tcl

# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
