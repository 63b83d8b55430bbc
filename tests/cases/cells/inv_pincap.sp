* INVx1_ASAP7_75t_L pin A, driver waveform of 40 ps, second deck for the full-swing charge
.include {model}
.include {netlist}
.temp 25
vsupply vsupply 0 0.7
vground vground 0 0
vin a 0 pwl({edge})
xcell vground vsupply a y INVx1_ASAP7_75t_L
cy y 0 0.72f
.control
tran 0.1p 760p

* the cell's own rails return every charge that enters at the pin, less what the load takes
let q = integ(i(vsupply) + i(vground)) + 0.72e-15 * (v(y) - v(y)[0])
meas tran q_top find q at=360p
meas tran q_end find q at=710p
let s_rise = q_top / 0.7 * 1e15
let s_fall = (q_top - q_end) / 0.7 * 1e15
print s_rise s_fall
.endc
.end
