* {cell} pin {pin} charge {state}, edge of {slew} ps
.include {model}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
vin drive 0 pwl({ramp})
{sides}
vpin drive pin 0
x0 {ports} {cell}
cload out 0 {load}
{nodeset}
.control
* the power-up stands in for ngspice's own last resort, a pseudo-transient of 10 us that can run for many minutes
optran {power_up}
tran {step} {stop}
meas tran wrise integ i(vpin) from=0 to={fall_from}
meas tran wfall integ i(vpin) from={fall_from} to={fall_to}
meas tran hrise integ i(vpin) from=0 to={rise_half}
meas tran hfall integ i(vpin) from={fall_from} to={fall_half}
meas tran vrise find v(out) at={rise_end}
meas tran vfall find v(out) at={fall_end}
.endc
.end
