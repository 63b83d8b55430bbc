* INVx1_ASAP7_75t_L pin A charge over one rising and one falling swing, second deck for the pin capacitance
.include {model}
.include {netlist}
.temp 25
vdd vdd 0 0.7
vss vss 0 0
va a 0 pwl(0 0 20p 0 32.5p 0.7 420p 0.7 432.5p 0)
x1 vss vdd a y INVx1_ASAP7_75t_L
cy y 0 0.72f
.tran 0.05p 800p

* source current is negative while va sources charge into the pin
.meas tran qrise integ i(va) from=10p to=400p
.meas tran qfall integ i(va) from=410p to=800p
.meas tran v_start find v(a) at=10p
.meas tran v_top find v(a) at=400p
.meas tran v_end find v(a) at=800p
.end
