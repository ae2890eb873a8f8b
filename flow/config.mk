# ==============================================================================
# config.mk  ORFS configuration of wake_sequencer
# ==============================================================================
export DESIGN_NAME     = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM        = ihp-sg13g2

SEQUENCER_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# ---- sources -----------------------------------------------------------------
export VERILOG_FILES      = $(SEQUENCER_DIR)../rtl/wake_sequencer.sv
export SDC_FILE           = $(SEQUENCER_DIR)wake_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- floorplan -------------------------------------------------------------------
# The stock power straps need a core wider than about 54 um (PDN-0185).
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 20 20 100 100

# Tracks on the cells' grid and a lighter layer adjustment let the router finish sooner.
export MAKE_TRACKS   = $(SEQUENCER_DIR)tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_DIR)fastroute.tcl

# ---- corners -----------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired to 0.1 ns rather than to zero, to leave room for a later timing run.
export HOLD_SLACK_MARGIN = 0.1

# ---- clock tree --------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- fill ---------------------------------------------------------------------------
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
