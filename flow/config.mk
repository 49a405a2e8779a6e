# ==============================================================================
# config.mk  stock OpenROAD flow settings for rx_logic
# ==============================================================================
export DESIGN_NAME = rx_logic
export PLATFORM    = sky130hd

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------
export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
LIBERTY_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# The stock abc script maps adders to slow ripple chains on sky130hd, and
# so do the platform's full-adder cells, whose carry takes about 1 ns at the
# slow corner
export SYNTH_ARGS     = -noabc
export ADDER_MAP_FILE =

# Synthesis maps against the slow corner's Liberty, where the paths are
# long, in place of the platform's typical one. The three-input majority,
# parity and mux cells take 0.7 to 1.2 ns there and are left out.
override export LIB_FILES = $(SLOW_LIB_FILES)
export DONT_USE_CELLS += $(foreach cell,maj3 xor3 xnor3 mux4,$(foreach drive,1 2 4,sky130_fd_sc_hd__$(cell)_$(drive)))

# abc's delay target is the ck312 period in ps, since the SDC's periods are
# Tcl expressions that the flow can't read for it
export ABC_CLOCK_PERIOD_IN_PS = 2009

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.45

# One site of padding on each side of every cell after global placement, so
# that pin access has no rows of abutting cells to solve together. Those rows
# took most of its time, and pin access runs again after every antenna repair.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Repair
# ------------------------------------------------------------------------------
export SETUP_SLACK_MARGIN = 0.15
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_timing.tcl

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
export OR_SEED   = 1
export NUM_CORES = 4
