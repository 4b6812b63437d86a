* fe_xpt with A at 1: Q holds 1, then D falls X after WN rises (before it where X is negative),
* for X in even steps. Prints X, Q's last level and Q's least level after WN starts to rise. A
* second deck for tests/test_char_xpt.py: drives built from time, a fixed step, no search.
.lib {models} mos_tt
.include {netlist}
.temp 25
.option reltol=1e-4 abstol=1e-8
.param x=0 ramp={ramp}
xdut a d wn pd vdd vss fe_xpt
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 1.2
* WN rises through 0.6 V at 2 ns; D falls through 0.6 V at 2 ns + X
bd d 0 v=1.2*min(1, max(0, 0.5 - (time - 2n - x)/ramp))
bwn wn 0 v=1.2*min(1, max(0, 0.5 + (time - 2n)/ramp))
cpd pd 0 1f
.control
let number = 0
while number lt {count}
  let x = {first} + number * {step}
  alterparam x = $&x
  reset
  tran 1p 4.5n 0 1p
  let end = v(xdut.q)[length(v(xdut.q)) - 1]
  meas tran least min v(xdut.q) from=1.9n to=4.5n
  echo "feral x_$&number = $&x"
  echo "feral end_$&number = $&end"
  echo "feral least_$&number = $&least"
  destroy all
  let number = number + 1
end
.endc
.end
