# ------------------------------------------------------------------------------
# report.tcl    routed sequencer timing at one corner
# ------------------------------------------------------------------------------

set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set report  $::env(FLOW_REPORT)

# Layout, one corner's cells and the extracted wires
read_db $results/5_route.odb
read_liberty $::env(FLOW_LIBERTY)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $results/5_route_$corner.spef
read_spef $results/5_route_$corner.spef

# The constraints as the flow read them after the clock tree
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# Report
proc append_report {report title commands} {
    set handle [open $report a]
    puts $handle "== $title"
    close $handle
    sta::redirect_file_append_begin $report
    foreach command $commands { uplevel #0 $command }
    sta::redirect_file_end
}

set handle [open $report w]
puts $handle "corner $corner"
puts $handle "liberty [file tail $::env(FLOW_LIBERTY)]"
close $handle

append_report $report "worst slack" {
    {report_worst_slack -max -digits 4}
    {report_worst_slack -min -digits 4}
}
append_report $report "check_setup" {{check_setup -verbose}}
append_report $report "paths" {
    {report_checks -path_delay max -group_path_count 5 -format end -digits 4}
    {report_checks -path_delay min -group_path_count 5 -format end -digits 4}
    {report_checks -path_delay max -digits 4}
    {report_checks -path_delay min -digits 4}
}
append_report $report "end" {}
