# Kowlane control logic in the kit's stock OpenROAD flow
export DESIGN_NAME = kowlane_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

# The flow clears SDC_FILE before clock tree synthesis, so post_cts.tcl reads the same file
# through a name of our own.
export SDC_FILE = $(DESIGN_DIR)/kowlane_ctrl.sdc
export KOWLANE_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The core is 346 sites by 44 rows, on the row and track grids, with room outside it for
# the platform's power ring.
export DIE_AREA = 0 0 206.4 211.68
export CORE_AREA = 20.16 22.68 186.24 189.0
export PLACE_DENSITY = 0.8
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl

# Clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Per-corner slack, written by the final stage
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl

# Routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Repeatable runs. One thread routes to the same figures as two and takes
# 315 s of CPU against 394, while the flow runs beside the loop bench anyway.
export OR_SEED = 1
export NUM_CORES = 1
