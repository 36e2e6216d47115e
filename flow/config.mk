# Test register on the kit's standard cells, stock OpenROAD flow
export DESIGN_NAME = bgr_testreg
export DESIGN_NICKNAME = bgr_testreg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/bgr_testreg.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/bgr_testreg.sdc

# Repair at both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# A small fixed die: the power rings need about 17 um between core and die edge
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# Tracks on the cells' grid and a lighter layer adjustment, for a shorter route
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Plain fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The kit's clock buffers drive at most 8 loads
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Two threads, beside the other benches of the run
export NUM_CORES = 2
