# ----------------------------------------------------------------------------
# keep_delays.tcl   Holds the PLL's sampling delay gates as placed
# ----------------------------------------------------------------------------

set delay_gates [get_cells -hierarchical *_delay_*]
if { [llength $delay_gates] != 16 } {
    error "keep_delays: found [llength $delay_gates] delay gates, expected 16"
}
set_dont_touch $delay_gates
set_dont_touch [get_nets -of_objects [get_pins -of_objects $delay_gates -filter "direction == output"]]
