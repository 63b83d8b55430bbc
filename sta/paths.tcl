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
# the other inputs hold still in every run, yet OpenSTA would merge the slews of their arcs into every pin they
# reach, so timing through the pins they drive is disabled
set from {}
if {[info exists launches] && [llength $launches]} {
  set from [list -from [get_ports $launches]]
  foreach port [all_inputs] {
    if {[lsearch -exact $launches [get_name $port]] < 0} {
      set_disable_timing [get_pins -of_objects [get_nets [get_name $port]]]
    }
  }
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
