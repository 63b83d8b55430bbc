bufx8 L, input A rises, output rises through the inner inverter
.include {model}
.include {netlist}
.temp 25

vdd vdd 0 0.7
vss vss 0 0
* the driver waveform, 10-90% in 40 ps, from 10 ps
va a 0 pwl({edge})
xcell vss vdd a y BUFx8_ASAP7_75t_L
cload y 0 23.04f

.tran 0.1p 400p
.meas tran delay trig v(a) val=0.35 rise=1 targ v(y) val=0.35 rise=1
.meas tran transition trig v(y) val=0.07 rise=1 targ v(y) val=0.63 rise=1
.end
