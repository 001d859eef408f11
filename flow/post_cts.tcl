# Timing repair after the clock tree, against the tree's own insertion delays
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
