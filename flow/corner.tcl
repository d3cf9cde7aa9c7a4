# Routed logic at one corner

# Load one corner's Liberty only
set corner $::env(TIMING_CORNER)
set report $::env(REPORTS_DIR)/6_final_$corner.rpt
set partial $report.partial
file delete -force $report $partial

foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report the worst paths of every group, setup then hold
puts "Timing $corner with $::env([string toupper $corner]_LIB_FILES)"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -digits 4 > $partial
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -digits 4 >> $partial

# Publish the report only once it is whole
file rename $partial $report
