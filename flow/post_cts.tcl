# Timing repair after the clock tree step, with every clock propagated. The tree step
# built nothing, so the clocks are still ideal until here.
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
