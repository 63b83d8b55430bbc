nand3xp33 L, input A rises, output falls
.include {model}
.include {netlist}
.temp 25

vdd vdd 0 0.7
vss vss 0 0
vb b 0 0.7
vc c 0 0.7
* the driver waveform, 10-90% in 20 ps, from 10 ps
va a 0 pwl({edge})
xcell vss vdd a b c y NAND3xp33_ASAP7_75t_L
cload y 0 2.88f

.tran 0.1p 300p
.meas tran delay trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=1
.meas tran transition trig v(y) val=0.63 fall=1 targ v(y) val=0.07 fall=1
.end
