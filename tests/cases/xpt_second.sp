* fe_xpt at typ, built from time and initial conditions, with no pull and no search. A second
* deck for tests/test_char_xpt.py, in three parts, each with the bit set by .ic and WN at 1:
* PD charged by a constant current from 0 V (its capacitance with A at 0), PD precharged by .ic
* and pulled down as A rises (the enable's delay, slew and energy), and PD held at 0.6 V while
* A rises and falls (the disable's delay, to a tenth of the pull-down's current).
.lib {models} mos_tt
.include {netlist}
.temp 25
.option reltol=1e-4 abstol=1e-8
.param bit=1.2 wn=1.2 ramp=0.161n load=1f amps=2u held=0 rises=1 falls=0 start=0
xdut a d wn pd vdd vss fe_xpt
vvdd vdd 0 1.2
vvss vss 0 0
vd d 0 1.2
vwn wn 0 {wn}
* A rises through 0.6 V at 1 ns, and falls through it at 3 ns where falls is 1
va a 0 pwl(0 0 {1n - ramp/2} 0 {1n + ramp/2} {1.2*rises} {3n - ramp/2} {1.2*rises} {3n + ramp/2} {1.2*rises*(1 - falls)})
cpd pd 0 {load}
ipd 0 pd {amps}
* held switches a 0.6 V source onto PD through 1 mohm
rhold pd hold {1m + (1 - held)*1t}
vhold hold 0 0.6
.ic v(xdut.q)={bit} v(xdut.qn)={1.2 - bit} v(pd)={start}
.control
{runs}
.endc
.end
