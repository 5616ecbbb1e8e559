export DESIGN_NAME = midlos_seq
export DESIGN_NICKNAME = midlos_seq
export PLATFORM = ihp-sg13g2

MIDLOS_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(MIDLOS_FLOW)/../rtl/midlos_seq.sv
export SDC_FILE = $(MIDLOS_FLOW)/constraint.sdc

# Repair and time at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS = $(MIDLOS_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(MIDLOS_FLOW)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
