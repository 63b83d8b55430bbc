if {![info exists linked]} {
  source [file join [file dirname [info script]] design.tcl]
}
if {![info exists report]} {
  set report timing.rpt
}
if {![info exists paths]} {
  set paths 20
}
if {![info exists digits]} {
  set digits 4
}

write_settings $report $transition $load $paths

# paths
# the block has no clock, and -unconstrained gives every input-to-output path with no made-up clock period
foreach delay {max min} {
  report_checks -path_delay $delay -unconstrained \
    -group_path_count $paths -endpoint_path_count $paths -unique_paths_to_endpoint \
    -fields {slew cap input_pin} -digits $digits >> $report
}
