# ============================================================================
# config.mk                 trim_ctrl through the OpenROAD flow
# ============================================================================

export DESIGN_NAME     = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR     := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR  := $(abspath $(FLOW_DIR)/..)

export WORK_HOME     ?= $(PROJECT_DIR)/build/flow
export VERILOG_FILES  = $(PROJECT_DIR)/rtl/trim_ctrl.sv
export SDC_FILE       = $(FLOW_DIR)constraint.sdc

# ORFS drops SDC_FILE before the clock tree step, so the post-CTS script
# reads the constraints under this name.
export TRIM_SDC = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES   = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

# Without dfrbpq the reset-to-1 bits map to dfrbp_1 and take their line from
# Q_N, so no inverter sits between a flip-flop and a trim line.
export DONT_USE_CELLS = sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

export ABC_AREA = 1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Core corner on the 0.48 um site and 0.42 um track grid, eight rows
export DIE_AREA        = 0 0 40.32 37.80
export CORE_AREA       = 2.88 3.78 37.44 34.02
export PLACE_DENSITY   = 0.65
export PDN_TCL         = $(FLOW_DIR)pdn.tcl
export MAKE_TRACKS     = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL   = $(FLOW_DIR)fastroute.tcl
export IO_CONSTRAINTS  = $(FLOW_DIR)pins.tcl

# ----------------------------------------------------------------------------
# Placement and repair
# ----------------------------------------------------------------------------

# Only inputs get port buffers. The trim lines must leave their flip-flops
# directly, and pre_floorplan.tcl marks their nets dont_touch for the resizer.
export BUFFER_PORTS_ARGS  = -inputs
export PRE_FLOORPLAN_TCL  = $(FLOW_DIR)pre_floorplan.tcl

export HOLD_SLACK_MARGIN  = 0.05

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl

# ----------------------------------------------------------------------------
# Finishing
# ----------------------------------------------------------------------------

export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corners.tcl
