divider
v1 a 0 {volts}
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
print half
.endc
.end
