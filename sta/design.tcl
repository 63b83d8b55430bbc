# inputs
foreach name {libraries netlist top} {
  if {![info exists $name]} {
    error "set $name before sourcing [info script]"
  }
}
if {![info exists transition]} {
  set transition 20
}
if {![info exists load]} {
  set load 2.88
}

# libraries and netlist
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $top

# units go after the libraries, because the first library read replaces them with its own
set_cmd_units -time ps -capacitance fF

# boundary
# no wire load model is set, so nets add no capacitance beyond the pins they connect
set_input_transition $transition [all_inputs]
set_load $load [all_outputs]
set linked $top

# the settings that head every report, so that a reader can check them
proc write_settings {report transition load paths} {
  set stream [open $report w]
  puts $stream "input transition $transition ps"
  puts $stream "output load $load fF"
  puts $stream "paths $paths"
  close $stream
}
