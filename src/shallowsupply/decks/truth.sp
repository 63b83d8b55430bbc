* truth table of {cell}
.include {model}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
{sources}
x0 {ports} {cell}
.control
{steps}
.endc
.end
