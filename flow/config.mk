# The script passes DESIGN_CONFIG as an absolute path, so every path here follows it.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = tafra_seq
export PLATFORM = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(ROOT_DIR)/rtl/tafra_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The stock flow repairs only the corner it reads, so both extremes are loaded in every step.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# Core edges and size are whole multiples of the 0.48 um site and the 0.42 um track, 16 rows of 125
# sites. The stock grid needs about 54 um each way for its TopMetal stripes.
export DIE_AREA = 0 0 100.32 100.8
export CORE_AREA = 20.16 20.16 80.16 80.64
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
