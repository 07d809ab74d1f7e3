# icemargin control timing repair after the clock tree step

# Repair with the clock propagated and the constraints read again, because the
# stock step repairs against an ideal clock.
set ::clock_propagated 1
read_sdc $::env(CONTROL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
