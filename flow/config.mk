# Calibration and walk correction logic on ihp-sg13g2
export DESIGN_NAME = essrx_logic
export DESIGN_NICKNAME = essrx_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ESSRX_ROOT)/flow/essrx_logic.sv $(ESSRX_ROOT)/rtl/calibration.sv $(ESSRX_ROOT)/rtl/walk_correction.sv
export VERILOG_INCLUDE_DIRS = $(ESSRX_ROOT)/rtl
export SDC_FILE = $(ESSRX_ROOT)/flow/logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Area mapping and Booth multipliers leave fewer cells to place and route, which
# is most of the run's CPU. The flow's own adders are kept.
export ABC_AREA = 1
export SYNTH_OPERATIONS_ARGS = -booth -extra-map $(FLOW_HOME)/platforms/common/lcu_kogge_stone.v

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of at least 100 um.
export DIE_AREA = 0 0 300 300
export CORE_AREA = 20 20 280 280
export PLACE_DENSITY = 0.62

# Liberty's fanout limit of 8 binds the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(ESSRX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ESSRX_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(ESSRX_ROOT)/flow/fill.tcl

export NUM_CORES = 2

# The final checks report the figures, so the stages' own metrics are left out.
export SKIP_REPORT_METRICS = 1
