# ORFS configuration of the test-mode sequencer (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk)
FLOW_DIR_DOLVIK := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = dolvik_seq
export DESIGN_NICKNAME = dolvik_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR_DOLVIK)/../rtl/dolvik_seq.sv
export SDC_FILE = $(FLOW_DIR_DOLVIK)/dolvik_seq.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the SDC goes by a name of our own too
export DOLVIK_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR_DOLVIK)/post_cts.tcl

# ROUTING
# Tracks on the cells' grid, 0.48 um across and 0.42 um up, from Metal1 to Metal5.
export MAKE_TRACKS = $(FLOW_DIR_DOLVIK)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR_DOLVIK)/fastroute.tcl

# FILL
# Decap cells placed as fill after routing break the route, so fill is plain.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
