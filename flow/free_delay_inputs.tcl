# ----------------------------------------------------------------------------
# free_delay_inputs.tcl   Lets the clock trees reach the delay gates
# ----------------------------------------------------------------------------

# The first gate of each chain is a sink of its clock, and the tree builder
# must move its input onto a tree buffer. The gates are held again after CTS.
unset_dont_touch [get_cells -hierarchical *_delay_0]
