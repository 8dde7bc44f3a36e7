# ----------------------------------------------------------------------------
# config.mk   ORFS settings of the mult8 block on ihp-sg13g2
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)/../..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME   = mult8
export PLATFORM      = ihp-sg13g2

MULT8_VERILOG       ?= $(PROJECT)/build/mult8/mult8.v
export VERILOG_FILES = $(MULT8_VERILOG)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# read again after clock tree synthesis, when SDC_FILE is no longer set
export MULT8_SDC     = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Project cells
# ----------------------------------------------------------------------------

# views/ unless a bring-up names stand-ins (flow/mult8/run.sh)
MULT8_LEF_DIR ?= $(PROJECT)/views/lef
MULT8_LIB_DIR ?= $(PROJECT)/views/lib
CELL_LEFS     := $(sort $(wildcard $(MULT8_LEF_DIR)/arc_*.lef))
CELLS         := $(basename $(notdir $(CELL_LEFS)))

export ADDITIONAL_LEFS      = $(CELL_LEFS)
export ADDITIONAL_GDS       = $(CELLS:%=$(PROJECT)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS  = $(MULT8_LIB_DIR)/arithcells_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(MULT8_LIB_DIR)/arithcells_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(MULT8_LIB_DIR)/arithcells_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

# The netlist is already mapped, so Yosys only flattens it. The tree keeps
# its cells and nets from then on.
export POST_SYNTH_TCL = $(FLOW_DIR)/dont_touch.tcl

# ----------------------------------------------------------------------------
# Floorplan and supply
# ----------------------------------------------------------------------------

# The platform's own pdn.tcl, make_tracks.tcl and core margin, as in a
# user's block.
MULT8_UTILIZATION       ?= 72
export CORE_UTILIZATION  = $(MULT8_UTILIZATION)
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.78

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export OR_SEED    = 7

# the flow's metal fill first, the kit's fillers on the GDS after (fill.py)
export USE_FILL   = 1

# decap cells break M1.b in the kit deck, so plain fill only
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
