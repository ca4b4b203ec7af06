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
# Hold is repaired to a small margin because every delay cell added for it leaks in power-down, and the worst hold
# slack is already positive before repair.
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is sized for the power grid's TopMetal stripes, not for the few cells.
export DIE_AREA = 0 0 96.0 94.5
export CORE_AREA = 19.2 18.9 76.8 75.6
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)make_tracks.tcl

# PORTS
# The ports face the macro's own short wires, so they get no buffers, which would only add leakage.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# CTS_ARGS replaces the flow's own arguments, so they are repeated here. The library's fanout limit of 8 holds on the
# tree too. No dummy load is placed because the flow's final report hangs on one with its output open behind the AND
# clock gate.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 -sink_clustering_size 8 \
  -dont_use_dummy_load

# ROUTING AND FILL
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)corner_slack.tcl
