* INVx1_ASAP7_75t_L pin A on an INVx1_ASAP7_75t_L driver, driver waveform of 40 ps, second deck for the pin load
.include {model}
.include {netlist}
.temp 25
vsupply vsupply 0 0.7
vground vground 0 0
vin in 0 pwl({edge})

* reference driver and four copies of the pin, their outputs open
xpin vground vsupply in pin INVx1_ASAP7_75t_L
xcopy1 vground vsupply pin out1 INVx1_ASAP7_75t_L
xcopy2 vground vsupply pin out2 INVx1_ASAP7_75t_L
xcopy3 vground vsupply pin out3 INVx1_ASAP7_75t_L
xcopy4 vground vsupply pin out4 INVx1_ASAP7_75t_L

* the same inverter on capacitors of four and eight times the product's rise and fall figures
xrise4 vground vsupply in rise4 INVx1_ASAP7_75t_L
crise4 rise4 0 {rise4}f
xfall4 vground vsupply in fall4 INVx1_ASAP7_75t_L
cfall4 fall4 0 {fall4}f
xrise8 vground vsupply in rise8 INVx1_ASAP7_75t_L
crise8 rise8 0 {rise8}f
xfall8 vground vsupply in fall8 INVx1_ASAP7_75t_L
cfall8 fall8 0 {fall8}f

.control
tran 0.1p 760p
meas tran pin_down trig v(in) val=0.35 rise=1 targ v(pin) val=0.35 fall=1
meas tran pin_up trig v(in) val=0.35 fall=1 targ v(pin) val=0.35 rise=1
meas tran rise4_down trig v(in) val=0.35 rise=1 targ v(rise4) val=0.35 fall=1
meas tran rise4_up trig v(in) val=0.35 fall=1 targ v(rise4) val=0.35 rise=1
meas tran fall4_down trig v(in) val=0.35 rise=1 targ v(fall4) val=0.35 fall=1
meas tran fall4_up trig v(in) val=0.35 fall=1 targ v(fall4) val=0.35 rise=1
meas tran rise8_down trig v(in) val=0.35 rise=1 targ v(rise8) val=0.35 fall=1
meas tran rise8_up trig v(in) val=0.35 fall=1 targ v(rise8) val=0.35 rise=1
meas tran fall8_down trig v(in) val=0.35 rise=1 targ v(fall8) val=0.35 fall=1
meas tran fall8_up trig v(in) val=0.35 fall=1 targ v(fall8) val=0.35 rise=1
.endc
.end
