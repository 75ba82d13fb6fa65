# ============================================================================
# config.mk  stock ORFS flow of cb_logic on ihp-sg13g2
# ============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)..)
LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

# The flow places the project's own Yosys netlist, in which the sleep clear
# and the inverted clock are shared by every flop.
export DESIGN_NAME         = cb_logic
export PLATFORM            = ihp-sg13g2
export SYNTH_NETLIST_FILES = $(PROJECT)/build/logic/cb_logic.v
export SDC_FILE            = $(FLOW_DIR)cb_logic.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The kit's Liberty, which synthesis reads too; the platform's copies are an
# older release. Hold is repaired to 50 ps above zero at both corners.
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES        = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES         = $(LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN     = 0.05
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corners.tcl

# ----------------------------------------------------------------------------
# Floorplan and routing
# ----------------------------------------------------------------------------

# At 30 % utilisation the core is 39 um wide and the platform's TopMetal1
# straps do not fit (PDN-0185); 10 % gives a core of 68 um.
export CORE_UTILIZATION = 10

# Timing-driven placement removes the netlist's buffers and adds its own on
# the output nets, and the block meets its timing without it.
export GPL_TIMING_DRIVEN = 0

# Global routing keeps 30 % of each layer free instead of the platform's 5 %,
# which leaves the detailed router room beside the pins.
export MAKE_TRACKS              = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# ----------------------------------------------------------------------------
# Added cells
# ----------------------------------------------------------------------------

# Every cell on VDD leaks in sleep. The ports stay unbuffered, as each output
# drives a line driver or nearby gates inside the macro, and a buffer on each
# of the 16 ports would leak.
export DONT_BUFFER_PORTS = 1

# CTS leaves the clock net as it is (clock.tcl).
export PRE_CTS_TCL = $(FLOW_DIR)clock.tcl

# Decap cells leak in sleep, so the rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
