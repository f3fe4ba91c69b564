# Trim engine through the kit's stock OpenROAD flow, platform ihp-sg13g2

export DESIGN_NAME = trim_engine
export DESIGN_NICKNAME = trim_engine
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BOWLATCH_ROOT)/rtl/trim_pkg.sv $(BOWLATCH_ROOT)/rtl/trim_engine.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BOWLATCH_ROOT)/flow/trim_engine.sdc
# the SDC is read again after the clock tree, when SDC_FILE is no longer set
export TRIM_ENGINE_SDC = $(SDC_FILE)

# repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BOWLATCH_ROOT)/flow/post_cts.tcl

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# fanout of 8 in the kit's Liberty binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid and a lighter layer adjustment, so routing converges sooner
export MAKE_TRACKS = $(BOWLATCH_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BOWLATCH_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
