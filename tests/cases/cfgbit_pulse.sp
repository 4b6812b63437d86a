* fe_cfgbit: one WN low pulse of WIDTH between its 50% points, after the old value is written
* and D has moved to the new one; Q must end at the new value. A second deck for
* tests/test_char_cfgbit.py: the pulse is the two straight ramps through 0.6 V, built from time.
.lib {models} mos_tt
.include {netlist}
.temp 25
.param width=1n ramp=1n old=1.2
xdut d wn q qn vdd vss fe_cfgbit
vvdd vdd 0 1.2
vvss vss 0 0
* Q takes OLD until WN rises at 0.1 ns; D moves to the new value at 0.5 ns
bd d 0 v=old + (1.2 - 2*old)*min(1, max(0, (time - 0.5n)/31p))
bwn wn 0 v=min(1.2*min(1, max(0, (time - 0.1n)/31p)), 1.2*min(1, max(0, max(0.5 - (time - 1n - ramp/2)/ramp, 0.5 + (time - 1n - ramp/2 - width)/ramp))))
cq q 0 1f
cqn qn 0 1f
.control
{trials}
.endc
.end
