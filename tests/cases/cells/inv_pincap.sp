* INVx1_ASAP7_75t_L pin A charge over one rising swing, second deck for the pin capacitance
.include {model}
.include {netlist}
.temp 25
vdd vdd 0 0.7
vss vss 0 0
va a 0 pwl(0 0 20p 0 32.5p 0.7)
x1 vss vdd a y INVx1_ASAP7_75t_L
cy y 0 0.72f
.tran 0.05p 400p
.meas tran charge integ i(va) from=10p to=400p
.meas tran swing find v(a) at=400p
.end
