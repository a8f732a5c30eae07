# Sign-off timing at one corner

set corner $::env(TIMING_CORNER)
set report $::env(REPORTS_DIR)/timing_$corner.rpt
set partial $report.partial

# Load one corner only, so that no generated clock mixes the latency of two
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Read the committed constraints with the tree built, so port budgets follow it
set ::clock_tree_built 1
read_sdc $::env(CONSTRAINT_SDC)

proc section {title command} {
    upvar partial partial corner corner
    set file [open $partial a]
    puts $file "\n=========================================================================="
    puts $file "$corner $title"
    puts $file "--------------------------------------------------------------------------"
    close $file
    uplevel 1 "$command >> $partial"
}

# Write the report, named only once complete
file delete -force $report
close [open $partial w]
section "check_setup" {check_setup -verbose}
section "report_worst_slack -max" {report_worst_slack -max -digits 4}
section "report_worst_slack -min" {report_worst_slack -min -digits 4}
section "report_tns" {report_tns -digits 4}
section "report_checks -path_delay max" {report_checks -path_delay max -group_path_count 3 -fields {slew cap} -format full_clock_expanded -digits 4}
section "report_checks -path_delay min" {report_checks -path_delay min -group_path_count 3 -fields {slew cap} -format full_clock_expanded -digits 4}
section "report_check_types -violators" {report_check_types -max_slew -max_capacitance -max_fanout -violators}
file rename $partial $report
puts "flow: $corner timing written to $report"
