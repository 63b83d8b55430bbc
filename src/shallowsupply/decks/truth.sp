* truth table of {cell}
.include {model}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vlo lo 0 0
{copies}
.control
* the power-up stands in for ngspice's own last resort, a pseudo-transient of 10 us that can run for many minutes
optran {power_up}
{steps}
.endc
.end
