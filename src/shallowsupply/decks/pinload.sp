* {cell} pin {pin} load {state}: {driver} drives {copies} copies, and each capacitor its own {driver}, edge of {slew} ps
.include {model}
{netlists}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pwl({ramp})
{sides}
{drivers}
{copies_lines}
{nodeset}
.control
* the power-up stands in for ngspice's own last resort, a pseudo-transient of 10 us that can run for many minutes
optran {power_up}
tran {step} {stop}
{measures}
.endc
.end
