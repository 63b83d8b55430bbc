if {![info exists linked]} {
  source [file join [file dirname [info script]] design.tcl]
}
if {![info exists reached]} {
  set reached outputs.txt
}

# outputs and their timed ends
set ports [all_outputs]
set stream [open $reached w]
foreach port $ports {
  puts $stream "output [get_full_name $port]"
}
foreach delay {max min} {
  set ends [find_timing_paths -path_delay $delay -unconstrained \
    -group_path_count [expr {max(1, [llength $ports])}] -endpoint_path_count 1]
  foreach end $ends {
    puts $stream "$delay [get_full_name [$end pin]]"
  }
}
close $stream
