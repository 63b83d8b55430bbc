* {title}
.include {card}
.temp {temperature}

vd d 0 0
vg g 0 0
N1 d g 0 0 {model} l={length} nfin={fins}

.control
set numdgt=10
let k = 0
foreach supply {supplies}
  alter vd dc = $supply
  alter vg dc = $supply
  op
  let idsat_$&k = abs(i(vd))
  print idsat_$&k
  let k = k + 1
end
.endc
.end
