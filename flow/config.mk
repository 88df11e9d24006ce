export DESIGN_NAME = tdc_ctrl
export PLATFORM    = ihp-sg13g2

TDC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(TDC_FLOW)/../rtl/tdc_ctrl.sv
export SDC_FILE           = $(TDC_FLOW)/tdc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 0

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export NUM_CORES         = 2

# FLOORPLAN
export CORE_UTILIZATION = 70
export PLACE_DENSITY    = 0.80

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Both hooks are written by scripts/flow.tcl, since the platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# Fill only: decap cells leak about 52 pA/um2, more than the power-down budget takes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
