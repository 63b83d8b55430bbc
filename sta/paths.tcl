if {![info exists linked]} {
  source [file join [file dirname [info script]] design.tcl]
}
foreach name {report paths} {
  if {![info exists $name]} {
    error "set $name before sourcing [info script]"
  }
}

write_settings $report $transition $load $paths

# launch inputs, when only some are asked for
set from {}
if {[info exists launches] && [llength $launches]} {
  set from [list -from [get_ports $launches]]
}

# paths
# each endpoint edge is asked for apart, because -unique_paths_to_endpoint keeps only the worse edge of a pin
# sequence, which would leave some endpoint edges with no path at all
foreach delay {max min} {
  foreach edge {rise fall} {
    set stream [open $report a]
    puts $stream "section $delay $edge"
    close $stream
    report_checks {*}$from -path_delay $delay -${edge}_to [all_outputs] -unconstrained \
      -group_path_count $paths -endpoint_path_count $paths -unique_paths_to_endpoint \
      -fields {slew cap input_pin} -digits 4 >> $report
  }
}
set stream [open $report a]
puts $stream "end of paths"
close $stream
