# sr8 through OpenROAD-flow-scripts on ihp-sg13g2. Run by flow/block.tcl:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/sr8/config.mk WORK_HOME=build/block/sr8/work
# The block's own files are taken from this file's place; the checkout (spec/) and the built views
# from WL_ROOT and WL_BUILD, which flow/block.tcl exports, so a copy of this folder runs anywhere.
# Unset, WL_ROOT is the checkout this file sits in (block/sr8/../..).
WL_SR8   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WL_ROOT  ?= $(abspath $(WL_SR8)/../..)
ifeq ($(wildcard $(WL_ROOT)/spec/template.tcl),)
  $(error sr8: WL_ROOT=$(WL_ROOT) is not a wordlatch checkout (no spec/template.tcl); export WL_ROOT=<checkout> (flow/block.tcl does))
endif
WL_BUILD ?= $(WL_ROOT)/build
# the cell template make_tracks.tcl reads
export WL_TEMPLATE = $(WL_ROOT)/spec/template.tcl

export DESIGN_NAME     = sr8
export DESIGN_NICKNAME = sr8
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(WL_SR8)/sr8.v
export SDC_FILE        = $(WL_SR8)/constraint.sdc

# our cell (views built by `make lib`); ADDITIONAL_LIBS alone is ignored on this platform
export ADDITIONAL_LEFS      = $(WL_BUILD)/cells/wl_etl2_1/wl_etl2_1.lef
export ADDITIONAL_GDS       = $(WL_BUILD)/cells/wl_etl2_1/wl_etl2_1.gds
export ADDITIONAL_TYP_LIBS  = $(WL_BUILD)/lib/wordlatch_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(WL_BUILD)/lib/wordlatch_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(WL_BUILD)/lib/wordlatch_fast_1p32V_m40C.lib

# repair setup and hold at every characterised corner, not at typ alone: the latch's hold time
# and a buffer's delay do not scale alike from corner to corner
export CORNERS = typ slow fast

# Small fixed die. The core corner sits on a whole number of sites (0.48) and rows (3.78) from
# the die corner; the margin holds the platform's TopMetal power ring (4.5 + 5 + 2 + 5 um).
export DIE_AREA  = 0 0 83.52 60.48
export CORE_AREA = 17.76 18.90 65.76 41.58
# tracks on the cell template's pin grid, counted from the row origin (see make_tracks.tcl)
export MAKE_TRACKS = $(WL_SR8)/make_tracks.tcl

export OR_SEED   = 1
export NUM_CORES = 2
# the platform's grid without its straps (they do not fit a core this small)
export PDN_TCL = $(WL_SR8)/pdn.tcl
# Signal pins on the top and bottom edges only: the Metal1 rails meet the ring on the left and
# right through Metal2..Metal5 via stacks every row, and a pin beside one took the detailed
# router 27 iterations (2 min) to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Hold padding from the finer delay cells: one sg13g2_dlygate4sd3_1 (about 0.6 ns at slow) per
# stage is too little for the latch's hold and two break setup; the repair then stops short.
export DONT_USE_CELLS += sg13g2_dlygate4sd3_1 sg13g2_dlygate4sd2_1

# Hold repair aims this far past zero: the flow repairs against its own parasitic estimate, while
# sign-off timing uses the kit's OpenRCX rules (more wire capacitance), so a repair to zero slack
# left -0.015 ns at slow after extraction. Setup has about 0.45 ns to spare at slow.
export HOLD_SLACK_MARGIN = 0.10
