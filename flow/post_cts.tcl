# After the clock tree (POST_CTS_TCL in flow/config.mk; the flow's own repair there is off,
# SKIP_CTS_REPAIR_TIMING): read the SDC again now that the tree is built, so that the
# constraints see the propagated clock, then repair setup and hold at both corners and
# legalise the buffers that the repair added.
set ::clock_tree_built 1
source $::env(LC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
