# icemargin control timing repair after the clock tree

# Repair with the tree built and the constraints read again, because the
# stock step repairs against the port budgets of an ideal clock.
set ::clock_tree_built 1
read_sdc $::env(CONTROL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

# mark the SEL register again
set_dont_touch [get_cells u_sel]
