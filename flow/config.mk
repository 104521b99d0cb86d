# ==============================================================================
# config.mk  ORFS design settings for the controller
# ==============================================================================

# ------------------------------------------------------------------ design
export DESIGN_NAME            = controller
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(DESIGN_DIR)/../rtl/controller.sv
export SDC_FILE               = $(DESIGN_DIR)/controller.sdc
export SYNTH_HDL_FRONTEND     = slang
export NUM_CORES              = 2

# ------------------------------------------------------------------ corners
CELL_LIBRARY                  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(CELL_LIBRARY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(CELL_LIBRARY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES              = $(CELL_LIBRARY)/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------ floorplan and placement
export CORE_UTILIZATION       = 30
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(DESIGN_DIR)/make_tracks.tcl

# ------------------------------------------------------------------ clock tree and repair
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl

# SDC_FILE is gone from the environment by the time POST_CTS_TCL runs, so
# the constraints travel under a name of their own.
export CONTROLLER_SDC         = $(SDC_FILE)

# ------------------------------------------------------------------ routing and finish
export FASTROUTE_TCL          = $(DESIGN_DIR)/fastroute.tcl
export POST_DETAIL_ROUTE_TCL  = $(DESIGN_DIR)/post_route.tcl
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
