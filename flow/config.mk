# ----------------------------------------------------------------------------
# config.mk   Stock-flow settings for the sequencer and PLL control
# ----------------------------------------------------------------------------

LOGIC_ROOT  ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB_DIR  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = pf_logic
export DESIGN_NICKNAME    = pf_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(LOGIC_ROOT)/rtl/pf_logic.sv \
                            $(LOGIC_ROOT)/rtl/pf_seq.sv \
                            $(LOGIC_ROOT)/rtl/pf_pllctl.sv
export SDC_FILE           = $(LOGIC_ROOT)/flow/pf_logic.sdc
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

# The sampling delay gates must survive buffer removal and resizing
export PRE_FLOORPLAN_TCL  = $(LOGIC_ROOT)/flow/keep_delays.tcl
export PRE_CTS_TCL        = $(LOGIC_ROOT)/flow/free_delay_inputs.tcl
export POST_CTS_TCL       = $(LOGIC_ROOT)/flow/keep_delays.tcl

# Clock tree
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Routing
export MAKE_TRACKS        = $(LOGIC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(LOGIC_ROOT)/flow/fastroute.tcl

# Decap fillers go in after routing, and their inner Metal1 can meet routed wires
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES          = 1
