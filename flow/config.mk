# ============================================================================
# flow/config.mk   ORFS design configuration of azot_ctrl
# ============================================================================

AZOT_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
AZOT_ROOT := $(patsubst %/,%,$(dir $(AZOT_FLOW)))
HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME     = azot_ctrl
export DESIGN_NICKNAME = azot_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(AZOT_ROOT)/rtl/azot_ctrl.sv
export SDC_FILE        = $(AZOT_FLOW)/azot_ctrl.sdc
export AZOT_CTRL_SDC   = $(AZOT_FLOW)/azot_ctrl.sdc

# The stock rule reads "$period" out of the SDC, so the period is given here.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.06 5.44 54.74 54.40
export PLACE_DENSITY = 0.45

# Every pin sits on metal2 at the bottom edge. A metal3 pin on the side
# whose wire drops straight to metal2 left a metal3 piece under the minimum
# area, since the pin shape itself is written on the pin purpose only.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:* -exclude top:*

export PRE_DETAIL_PLACE_TCL             = $(AZOT_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(AZOT_FLOW)/padding.tcl
export PRE_CTS_TCL                      = $(AZOT_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(AZOT_FLOW)/padding.tcl

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

export HOLD_SLACK_MARGIN      = 0.1

# Magic's full rules flag licon.8a twice in every placed clkdlybuf4s15_1,
# though not in the cell alone, so hold is repaired with the other delay
# cells.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(AZOT_FLOW)/post_cts.tcl

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# Yosys' abc hangs on a long TMPDIR when TERM is unset or dumb.

export OR_SEED   = 42
export NUM_CORES = 2
export TMPDIR    = /tmp
