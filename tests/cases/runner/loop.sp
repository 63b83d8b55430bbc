busy loop that takes about a minute unless it is ended
r1 a 0 1k
.control
let i = 0
while i < 1000000
let i = i + 1
end
let half = 0.5
print half
.endc
.end
