export DESIGN_NAME     = ld_seq
export DESIGN_NICKNAME = ld_seq
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
SG13G2_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ld_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The logic supply runs from 1.08 to 1.32 V, so the flow times and repairs both ends.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SG13G2_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SG13G2_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
# Synthesis maps against the slow library.
export LIB_FILES      = $(SLOW_LIB_FILES)

# FLOORPLAN
# The platform's power ring needs a core of 100 um and 20 um between core and die. The core's corners sit on the
# site grid (0.48 by 3.78 um), so the floorplan does not snap it smaller.
export DIE_AREA    = 0 0 141.12 147.42
export CORE_AREA   = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# The detailed router's seed, the only one the flow takes
export OR_SEED       = 7

# FINISH
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
# Decap cells break rule M1.b in the kit's DRC deck, so rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES = 2
