* two voltage sources of different value in parallel: no operating point
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.control
op
let va = v(a)
echo "feral va = $&va"
.endc
.end
