# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of denro_trim
# ----------------------------------------------------------------------------

DENRO_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
DENRO_ROOT := $(patsubst %/,%,$(dir $(DENRO_FLOW)))
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = denro_trim
export DESIGN_NICKNAME    = denro_trim
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(DENRO_ROOT)/rtl/denro_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DENRO_FLOW)/constraint.sdc

# The platform maps adders onto ripple chains of ha and fa cells. Left to
# ABC, the count comparison and increment came out 1 ns faster at the slow
# corner, which the 128 MHz setup check needs.
export ADDER_MAP_FILE    :=

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The platform sets the typical view for synthesis after this file is read.
# The override maps on the slow view instead, so ABC sees the delays that
# the setup check will see (the count comparison is the long path).
override export LIB_FILES = $(SLOW_LIB_FILES)

export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 55
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.70

# ----------------------------------------------------------------------------
# Hooks
# ----------------------------------------------------------------------------

export PRE_DETAIL_PLACE_TCL = $(DENRO_FLOW)/pad_tie_cells.tcl
export PRE_CTS_TCL          = $(DENRO_FLOW)/pad_tie_cells.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DENRO_FLOW)/pad_tie_cells.tcl
