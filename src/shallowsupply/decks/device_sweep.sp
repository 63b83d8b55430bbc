* {title}
.include {card}
.temp {temperature}

vd d 0 {drain}
vg g 0 0
N1 d g 0 0 {model} l={length} nfin={fins}

.control
set numdgt=10

* saturation sweep
dc vg 0 {gate_stop} {gate_step}
let current = abs(i(vd))
let points_sat = length(current)
print points_sat
let k = 0
while k < points_sat
  let isat_$&k = current[k]
  print isat_$&k
  let k = k + 1
end

* linear sweep
alter vd dc = {drain_linear}
dc vg 0 {gate_stop} {gate_step}
let current = abs(i(vd))
let points_lin = length(current)
print points_lin
let k = 0
while k < points_lin
  let ilin_$&k = current[k]
  print ilin_$&k
  let k = k + 1
end
.endc
.end
