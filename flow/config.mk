export DESIGN_NAME = osamar_tm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(OSAMAR_ROOT)/rtl/osamar_tm.sv
export SDC_FILE = $(OSAMAR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# repair at both Liberty corners, as the design is timed
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# the cells' fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment than the platform's
export MAKE_TRACKS = $(OSAMAR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(OSAMAR_ROOT)/flow/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
