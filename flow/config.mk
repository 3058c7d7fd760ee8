FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = enndz_ctrl
export DESIGN_NICKNAME = enndz_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/enndz_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/enndz_ctrl.sdc

# the kit's own liberty, newer than the platform's copy, so the flow repairs against what timing.tcl reads
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# the platform's tracks miss the cells' grid, so tracks follow the pitches of the tech lef
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# liberty caps fanout at 8 on the clock net as well, so leaf clusters stay at 8 and the root is buffered
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# hold is repaired 0.1 ns past zero, because the flow repairs on estimated wires and the routed
# parasitics come only at the end
export HOLD_SLACK_MARGIN = 0.1

# fill
# fill is placed ahead of detailed routing, so the router and its drc report see it, and decap cells
# are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
