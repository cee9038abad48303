export DESIGN_NAME = shatemp_ctrl
export DESIGN_NICKNAME = shatemp_ctrl
export PLATFORM = ihp-sg13g2

# run.sh names the RTL in the tree and copies the rest beside this file
FLOW_FILES := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
ifeq ($(strip $(SHATEMP_RTL)),)
  $(error SHATEMP_RTL is not set; run flow/run.sh)
endif

# SYNTHESIS
export VERILOG_FILES = $(SHATEMP_RTL)
export SDC_FILE = $(FLOW_FILES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# FLOORPLAN
# The power ring needs 20 um outside the core.
export CORE_UTILIZATION = 50
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_FILES)/make_tracks.tcl

# TIMING REPAIR
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The kit's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
# At 100 um the small CCO trees hang 16 leaves on the root.
export CTS_BUF_DISTANCE = 50

# ROUTING
export FASTROUTE_TCL = $(FLOW_FILES)/fastroute.tcl

# Decap cells break rule M1.b of the kit's DRC deck, so only plain fill goes in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
