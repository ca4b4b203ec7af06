FLOW_DESIGN_DIR := $(dir $(realpath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = didt_seq
export DESIGN_NICKNAME = didt_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DESIGN_DIR)../rtl/didt_seq.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)didt_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Repair and report at both ends of the kit's libraries, not at typical alone.
export CORNERS = slow fast
# The final hold slack lands a few ps under the repair margin, so the margin is set 50 ps above the 0.1 ns wanted.
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is sized for the power grid's TopMetal stripes, not for the few cells.
export DIE_AREA = 0 0 96.0 94.5
export CORE_AREA = 19.2 18.9 76.8 75.6
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)make_tracks.tcl

# CLOCK TREE
# The library's fanout limit of 8 holds on the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING AND FILL
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)corner_slack.tcl
