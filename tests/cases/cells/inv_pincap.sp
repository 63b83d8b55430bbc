* INVx1_ASAP7_75t_L pin A driven by INVx1_ASAP7_75t_L, second deck for the pin capacitance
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
meas tran q_rise find q when v(a)=0.35 rise=1
meas tran q_top find q at=360p
meas tran q_fall find q when v(a)=0.35 fall=1
meas tran q_end find q at=710p
meas tran a_top find v(a) at=360p
let c_rise = q_rise / (0.35 - v(a)[0]) * 1e15
let c_fall = (q_top - q_fall) / (a_top - 0.35) * 1e15
let s_rise = q_top / 0.7 * 1e15
let s_fall = (q_top - q_end) / 0.7 * 1e15
print c_rise c_fall s_rise s_fall
.endc
.end
