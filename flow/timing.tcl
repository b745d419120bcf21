# CORNERS
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# ROUTED DESIGN
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# The rows' derate is set here as well, whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

foreach corner $::env(CORNERS) {
  puts [format "slack setup %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "slack hold %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
