PROJECT_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = thinstep_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(PROJECT_FLOW)/../rtl/thinstep_logic.sv)
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc

# SystemVerilog casts and always_ff go through the slang front end
export SYNTH_HDL_FRONTEND = slang

# LIBRARY CORNERS
# Repair and report against both corners, not the typical view alone.
export CORNERS = slow fast

# Hold is repaired to 0.1 ns, so a later extraction that differs a little still finds it met.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is about the smallest square that takes a pair of the stock grid's straps on
# TopMetal1 and TopMetal2 (13.6 um offset, 40 um across the pair). The ring needs 17.5 um outside it.
export DIE_AREA = 0 0 94 94
export CORE_AREA = 17.5 17.5 76 76

# CLOCK TREE
# The kit's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, which slows the detailed router.
export MAKE_TRACKS = $(PROJECT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl

# Decaps are left out of the fill. Their Metal1 supply shapes reach into the row, and the
# fill goes in after detailed routing, where they would land on routed wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW)/corner_slack.tcl
