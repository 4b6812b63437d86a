* fe_cfgbit: with WN low, D rises and falls once, with both outputs at LOAD. Prints the charge
* that VDD and D deliver, and the leakage current at the end. A second deck for
* tests/test_char_cfgbit.py.
.lib {models} {section}
.include {netlist}
.temp {temp}
xdut d wn q qn vdd vss fe_cfgbit
vvdd vdd 0 {vdd}
vvss vss 0 0
vd d 0 pwl(0 0 0.1n 0 0.131n {vdd} {half}n {vdd} {fall}n 0)
vwn wn 0 0
cq q 0 {load}p
cqn qn 0 {load}p
.control
tran 1p {stop}n 0 1p
meas tran vdd_charge integ i(vvdd) from=0.1n to={stop}n
meas tran d_charge integ i(vd) from=0.1n to={half}n
meas tran leak find i(vvdd) at={stop}n
meas tran q_end find v(q) at={stop}n
meas tran qn_end find v(qn) at={stop}n
echo "feral vdd_charge = $&vdd_charge"
echo "feral d_charge = $&d_charge"
echo "feral leak = $&leak"
echo "feral q_end = $&q_end"
echo "feral qn_end = $&qn_end"
.endc
.end
