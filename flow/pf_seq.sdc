# ----------------------------------------------------------------------------
# pf_seq.sdc   Sequencer constraints for the stock flow
# ----------------------------------------------------------------------------

# ============================================================================
# Clock
# ============================================================================

# REF at 20 MHz, gated by PD in the kit OR2 outside the block
create_clock -name refg -period 50.0 [get_ports refg]
set_clock_uncertainty -setup 0.20 [get_clocks refg]
set_clock_uncertainty -hold  0.05 [get_clocks refg]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Ports
# ============================================================================

# Drivers and loads
set_driving_cell -lib_cell sg13g2_or2_1 -pin X [get_ports refg]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports pd]
set_load 0.05 [all_outputs]

# Outputs valid 40 ns after the REF edge
set_output_delay -max 10.0 -clock refg [all_outputs]
set_output_delay -min  0.0 -clock refg [all_outputs]

# ============================================================================
# Asynchronous power-down
# ============================================================================

# Zero input delay on refg so that the bound below has a clocked start point
set_input_delay 0.0 -clock refg [get_ports pd]

# Bound instead of recovery, as PD has no phase to REF and its release moves only the synchroniser's first stage
set_max_delay 20.0 -ignore_clock_latency -from [get_ports pd]

# No hold relation exists between PD and REF
set_false_path -hold -from [get_ports pd]
