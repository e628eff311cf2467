export DESIGN_NAME = digital_path
export PLATFORM = ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,digital_path.sv sequencer.sv scale.sv \
  digital_integrator.sv sinc2.sv)
export SDC_FILE = $(PROJECT_DIR)/flow/digital_path.sdc

# any operator arguments replace the stock Kogge-Stone adders, which a 100 ns period does not need
export SYNTH_OPERATIONS_ARGS = -booth
export ABC_AREA = 1

# no timing-driven placement or repair after global routing, since the 100 ns period is met anyway
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1

# one free site either side of each cell keeps the pin vias of neighbours apart, and makes each
# cell a group of its own in pin access, which then checks no pairs of access patterns
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# both corners repaired, with hold margin for the derate
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# the liberty fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# decap cells placed before detailed routing break it, so fill only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
