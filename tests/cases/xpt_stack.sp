Stack current of fe_xpt for the hand calculation of benches/xpt.sp's fall
* tests/test_xpt.py prepends the models, vdd and the cell.
* WN low and D high hold the bit at 1 through the write device, A is high, and vline sweeps PD.

vaux aux 0 {vdd}
vline line 0 {vdd}
xstack aux aux 0 line aux 0 fe_xpt

.dc vline 0 {vdd} 0.005

.control
set wr_singlescale
set wr_vecnames
run
wrdata stack.dat i(vline)
.endc
.end
