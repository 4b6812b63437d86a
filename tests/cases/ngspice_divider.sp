* a divider that prints its middle as 'feral middle', and nothing else
v1 top 0 1.2
r1 top middle 1k
r2 middle 0 1k
.control
op
let middle = v(middle)
echo "feral middle = $&middle"
.endc
.end
