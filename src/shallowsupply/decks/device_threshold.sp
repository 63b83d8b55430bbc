* {title}
.include {card}
.temp {temperature}

vd d 0 {drain}
vg g 0 {gate}
N1 d g 0 0 {model} l={length} nfin={fins}

.control
set numdgt=10
op
let ids = abs(i(vd))
print ids
.endc
.end
