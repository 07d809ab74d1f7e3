# icemargin control final timing

# read the routed database at both corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}
read_db $::env(CONTROL_FINAL_ODB)

# constraints with the clock propagated, and the extracted wires
set ::clock_propagated 1
read_sdc $::env(CONTROL_SDC)
read_spef $::env(CONTROL_FINAL_SPEF)

# worst paths
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -violators

# worst slack at each corner, then over both
foreach corner {slow fast} {
  puts "corner $corner"
  report_checks -path_delay max -scenes $corner -format end -digits 4
  report_checks -path_delay min -scenes $corner -format end -digits 4
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
