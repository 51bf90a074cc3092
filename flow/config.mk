export DESIGN_NAME = dt_sar
export PLATFORM = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(DESIGN_DIR)/dt_sar.sv
export SDC_FILE = $(DESIGN_DIR)/dt_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Both corners are loaded while the flow repairs, and hold is repaired with 0.1 ns to spare, because
# the flow's parasitics are estimates until routing.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too, so the leaves are clustered by eight and the
# root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows), which slows the router.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# The fill goes in after detailed routing, and the kit's decap cells have Metal1 inside the row that
# the wires may already use, so the fill is plain filler.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
