# TIMING REPAIR ON THE BUILT TREE
# The flow's own repair after the tree is skipped, so that it runs here on the
# constraints read again with the clock propagated.
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
