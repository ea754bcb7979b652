# tm_decode on ihp-sg13g2, for the stock OpenROAD flow
FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)

export DESIGN_NAME = tm_decode
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tm_decode.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# floorplan
# The platform's grid stops with PDN-0185 on a 35 um core, because its TopMetal1
# straps need about 54 um. The ring takes 17.5 um a side, so the die is mostly ring.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.76 17.64 82.08 82.32
export PLACE_DENSITY = 0.5

# timing corners
# The flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.02

# routing
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# The platform's fill list has decap cells, which signoff's closing notes advise
# against for this kit, so we fill with plain fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
