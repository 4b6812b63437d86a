* fe_cfgbit: D falls LEAD before WN rises, for LEAD in even steps; Q must end at 0.
* A second deck for tests/test_char_cfgbit.py: drives built from time, a fixed step, no search.
.lib {models} mos_tt
.include {netlist}
.temp 25
.param lead=0 ramp={ramp}
xdut d wn q qn vdd vss fe_cfgbit
vvdd vdd 0 1.2
vvss vss 0 0
* WN rises through 0.6 V at 2 ns; D falls through 0.6 V LEAD earlier
bd d 0 v=1.2*min(1, max(0, 0.5 - (time - 2n + lead)/ramp))
bwn wn 0 v=1.2*min(1, max(0, 0.5 + (time - 2n)/ramp))
cq q 0 1f
cqn qn 0 1f
.control
let number = 0
while number lt {count}
  let lead = {first} + number * {step}
  alterparam lead = $&lead
  reset
  tran 1p 4n 0 1p
  let end = v(q)[length(v(q)) - 1]
  echo "feral lead_$&number = $&lead"
  echo "feral end_$&number = $&end"
  destroy all
  let number = number + 1
end
.endc
.end
