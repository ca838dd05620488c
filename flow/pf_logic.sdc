# ----------------------------------------------------------------------------
# pf_logic.sdc   Sequencer and PLL control constraints
# ----------------------------------------------------------------------------

# ============================================================================
# Clocks
# ============================================================================

# REF at 20 MHz, gated by PD and by PLLPD in two kit OR2s outside the block
create_clock -name refg     -period 50.0 [get_ports refg]
create_clock -name pll_refg -period 50.0 [get_ports pll_refg]

# Divider output, up to about 23 MHz during the band search
create_clock -name div      -period 43.0 [get_ports div]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Ports
# ============================================================================

# Drivers and loads
set_driving_cell -lib_cell sg13g2_or2_1 -pin X [get_ports {refg pll_refg}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {pd pllpd}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {div up dn}]
set_load 0.05 [all_outputs]

# Outputs valid 40 ns after the clock edge
set_output_delay -max 10.0 -clock refg     [get_ports {bias_en pre clamp rdy}]
set_output_delay -min  0.0 -clock refg     [get_ports {bias_en pre clamp rdy}]
set_output_delay -max 10.0 -clock pll_refg [get_ports {band[*] hold lock}]
set_output_delay -min  0.0 -clock pll_refg [get_ports {band[*] hold lock}]
set_output_delay -max 10.0 -clock div      [get_ports timeout]
set_output_delay -min  0.0 -clock div      [get_ports timeout]

# ============================================================================
# Asynchronous power-down
# ============================================================================

# Zero input delay on each REF so that the bound below has a clocked start point
set_input_delay 0.0 -clock refg     [get_ports pd]
set_input_delay 0.0 -clock pll_refg [get_ports pllpd]

# Bound instead of recovery, as PD and PLLPD have no phase to REF. A release
# moves only a synchroniser's first stage and the PLL's REF marker, which
# carries no state, and DIV is stopped while PLLPD is high.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {pd pllpd}]

# No hold relation exists between the power-downs and REF
set_false_path -hold -from [get_ports {pd pllpd}]

# ============================================================================
# PLL control crossings and sampling delays
# ============================================================================

# DIV has no phase relation to REF until the loop locks, and every crossing
# has a synchroniser. The Gray count must reach its first stage with less
# skew than one DIV period, so every crossing is bounded as a data path.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks div]      -to [get_clocks pll_refg]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks pll_refg] -to [get_clocks div]
set_false_path -hold -from [get_clocks div]      -to [get_clocks pll_refg]
set_false_path -hold -from [get_clocks pll_refg] -to [get_clocks div]

# The REF-loss flag clears LOCK from the divider side, at any time to REF
set_false_path -from [get_clocks div] -to [get_ports lock]

# The samplers clock through the delay gates and read UP and DN a set time
# behind the edge that starts each pulse. The sampler's setup and hold window
# is part of the threshold, and the stage after each sampler resolves a late
# sample, so these inputs are not timed.
set_false_path -from [get_ports {up dn}]
