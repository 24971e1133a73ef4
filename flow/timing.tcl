# Run through the stock Makefile's run target, which sets the corner's library list,
# RESULTS_DIR and REPORTS_DIR. TIMING_CORNER is slow or fast.

set corner $::env(TIMING_CORNER)
set libraries_key "[string toupper $corner]_LIB_FILES"
if { ![info exists ::env($libraries_key)] } {
  error "no library list $libraries_key for corner $corner"
}

foreach library $::env($libraries_key) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc [file join [file dirname [file normalize [info script]]] ilona_ctrl.sdc]
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# worst slack, read by the bench
set summary $::env(REPORTS_DIR)/timing_$corner.rpt
set report [open $summary w]
puts $report "corner $corner"
close $report
sta::redirect_file_append_begin $summary
report_units
sta::redirect_file_end
report_worst_slack -max -digits 2 >> $summary
report_worst_slack -min -digits 2 >> $summary

# paths, for reading
set paths $::env(REPORTS_DIR)/timing_${corner}_paths.rpt
set report [open $paths w]
puts $report "corner $corner"
close $report
report_checks -path_delay max -group_path_count 5 -digits 1 -fields {slew cap fanout} >> $paths
report_checks -path_delay min -group_path_count 5 -digits 1 -fields {slew cap fanout} >> $paths

# divider word against the counters' load edge
report_checks -path_delay max -to [get_ports {a[*] b[*]}] -digits 1 -format full_clock_expanded >> $paths
report_checks -path_delay min -to [get_ports {a[*] b[*]}] -digits 1 -format full_clock_expanded >> $paths

report_clock_skew >> $paths
check_setup -verbose >> $paths
report_check_types -max_slew -max_capacitance -violators >> $paths
