# ------------------------------------------------------------------------------
# config.mk    sequencer settings for the OpenROAD flow
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
STDCELL_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = krimar_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/krimar_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/krimar_seq.sdc

# The flow unsets SDC_FILE before the clock tree step, and the step after
# it reads the constraints again from this name.
export KRIMAR_SDC = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Repair runs at both corners; synthesis maps at the typical one.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(STDCELL_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(STDCELL_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES         = $(STDCELL_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The platform's power grid needs a core of at least 15 rows (56.7 um) each
# way for its TopMetal stripes, and a core sized from the cell area fell
# below that when the sequencer shrank. The core is set to 16 rows square,
# inside the platform's 17.5 um margin, on the row and site grid.
export DIE_AREA      = 0 0 96.0 97.2
export CORE_AREA     = 17.76 18.9 78.24 79.38
export PLACE_DENSITY = 0.65
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
