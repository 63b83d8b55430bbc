* {cell} {arc} {state} input {edge}
.include {model}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pwl({ramp})
{sides}
{copies}
.control
{steps}
.endc
.end
