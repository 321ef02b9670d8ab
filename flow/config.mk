# DESIGN
# The run folder holds this file, the SDC, the Tcl hooks and rtl/, so every path counts from here.
FLOW_RUN := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_RUN)/rtl/coefficient_generator.sv \
                       $(FLOW_RUN)/rtl/column_accumulator.sv \
                       $(FLOW_RUN)/rtl/decimator.sv
export SDC_FILE = $(FLOW_RUN)/constraint.sdc

# SYNTHESIS
export SYNTH_ARGS = -noabc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_RUN)/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_RUN)/fastroute.tcl
export OR_SEED = 1

# FINISH
export POST_FINAL_REPORT_TCL = $(FLOW_RUN)/corners.tcl

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
