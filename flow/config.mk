# ----------------------------------------------------------------------------
# config.mk   Stock-flow settings for the wake-up sequencer
# ----------------------------------------------------------------------------

SEQ_ROOT    ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB_DIR  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = pf_seq
export DESIGN_NICKNAME    = pf_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/pf_seq.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/pf_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
export DIE_AREA           = 0 0 160 160
export CORE_AREA          = 20 20 140 140

# Clock tree
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Routing
export MAKE_TRACKS        = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(SEQ_ROOT)/flow/fastroute.tcl

# Decap fillers go in after routing, and their inner Metal1 can meet routed wires
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES          = 1
