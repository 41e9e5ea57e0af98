# kw_selftest through OpenROAD-flow-scripts on ihp-sg13g2 (flow/run.sh, make flow)
KW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KW_ROOT := $(abspath $(KW_DIR)/../..)

export DESIGN_NAME = kw_selftest
export DESIGN_NICKNAME = kw_selftest
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KW_ROOT)/rtl/kw_selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KW_DIR)/constraint.sdc
# the flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl reads it under this name
export KW_SDC_FILE = $(KW_DIR)/constraint.sdc

# repair at both corners; flow/run.sh times the routed design with the same two files
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# a core of about 100 um square (27 rows), 20 um or more inside the die for the power ring;
# x on the 0.48 um site grid, y on whole rows of 3.78 um, to which the floorplan snaps it
export DIE_AREA = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74

# tracks on the cells' grid, and the router's layer adjustment to match
export MAKE_TRACKS = $(KW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(KW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the SDC carries the 5% derate; hold is repaired to 0.1 ns, room for the routed parasitics.
# The repair after the tree runs in post_cts.tcl, once the SDC has made the clock propagated.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KW_DIR)/post_cts.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# a fixed seed for the detailed router, so that a run repeats
export OR_SEED = 7
