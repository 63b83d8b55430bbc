* {top} path {path} vectors {before} to {after}
.include {model}
{includes}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
{sources}
{instances}
{loads}
{nodesets}
.control
* the power-up stands in for ngspice's own last resort, a pseudo-transient of 10 us that can run for many minutes
optran {power_up}
tran {step} {stop}
{measures}
.endc
.end
