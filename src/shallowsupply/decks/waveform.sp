* driver waveform: chain of {cell}, each stage driving three more, stage {stage} measured
.include {model}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
vin n0 0 pwl({ramp})
{stages}
.control
tran {step} {stop}
{measures}
.endc
.end
