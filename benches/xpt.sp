xpt: fe_xpt's pull-down of a precharged line with the largest F load, in the four cases of bit and A
* signoff supplies the models, {vdd} and the extracted cells, the kit's included.
* Each case has its own line, named after its bit and A, released from VDD at t = 0 by .ic.
* The line carries the largest F load of doc/cells.md and X1 of fe_pterm (20 fF). X1 sits on the
* line itself, as if fe_pterm's foot had no resistance, which slows the fall most.

vaux aux 0 {vdd}

* A: each DUT's own sg13g2_inv_1, whose input falls in 50 ps at 0.5 ns where A rises
va_rise a_rise_in 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
va_low a_low_in 0 {vdd}

* Case 11: bit 1, A rises. Five more fe_xpt with A low, two set and three clear, the term's wire and X1.
* WN stays high and D low on every crosspoint.
xa11 a11 a_rise_in aux 0 sg13g2_inv_1
xdut11 a11 0 aux f11 aux 0 fe_xpt
xset11_1 0 0 aux f11 aux 0 fe_xpt
xset11_2 0 0 aux f11 aux 0 fe_xpt
xclear11_1 0 0 aux f11 aux 0 fe_xpt
xclear11_2 0 0 aux f11 aux 0 fe_xpt
xclear11_3 0 0 aux f11 aux 0 fe_xpt
cwire11 f11 0 10f
cx1_11 f11 0 20f

* Case 10: bit 1, A stays low
xa10 a10 a_low_in aux 0 sg13g2_inv_1
xdut10 a10 0 aux f10 aux 0 fe_xpt
xset10_1 0 0 aux f10 aux 0 fe_xpt
xset10_2 0 0 aux f10 aux 0 fe_xpt
xclear10_1 0 0 aux f10 aux 0 fe_xpt
xclear10_2 0 0 aux f10 aux 0 fe_xpt
xclear10_3 0 0 aux f10 aux 0 fe_xpt
cwire10 f10 0 10f
cx1_10 f10 0 20f

* Case 01: bit 0, A rises
xa01 a01 a_rise_in aux 0 sg13g2_inv_1
xdut01 a01 0 aux f01 aux 0 fe_xpt
xset01_1 0 0 aux f01 aux 0 fe_xpt
xset01_2 0 0 aux f01 aux 0 fe_xpt
xclear01_1 0 0 aux f01 aux 0 fe_xpt
xclear01_2 0 0 aux f01 aux 0 fe_xpt
xclear01_3 0 0 aux f01 aux 0 fe_xpt
cwire01 f01 0 10f
cx1_01 f01 0 20f

* Case 00: bit 0, A stays low
xa00 a00 a_low_in aux 0 sg13g2_inv_1
xdut00 a00 0 aux f00 aux 0 fe_xpt
xset00_1 0 0 aux f00 aux 0 fe_xpt
xset00_2 0 0 aux f00 aux 0 fe_xpt
xclear00_1 0 0 aux f00 aux 0 fe_xpt
xclear00_2 0 0 aux f00 aux 0 fe_xpt
xclear00_3 0 0 aux f00 aux 0 fe_xpt
cwire00 f00 0 10f
cx1_00 f00 0 20f

* Lines precharged, bits set
.ic v(f11)={vdd} v(f10)={vdd} v(f01)={vdd} v(f00)={vdd}
+ v(xdut11.q)={vdd} v(xdut11.qn)=0 v(xdut10.q)={vdd} v(xdut10.qn)=0
+ v(xdut01.q)=0 v(xdut01.qn)={vdd} v(xdut00.q)=0 v(xdut00.qn)={vdd}
+ v(xset11_1.q)={vdd} v(xset11_1.qn)=0 v(xset11_2.q)={vdd} v(xset11_2.qn)=0
+ v(xclear11_1.q)=0 v(xclear11_1.qn)={vdd} v(xclear11_2.q)=0 v(xclear11_2.qn)={vdd}
+ v(xclear11_3.q)=0 v(xclear11_3.qn)={vdd}
+ v(xset10_1.q)={vdd} v(xset10_1.qn)=0 v(xset10_2.q)={vdd} v(xset10_2.qn)=0
+ v(xclear10_1.q)=0 v(xclear10_1.qn)={vdd} v(xclear10_2.q)=0 v(xclear10_2.qn)={vdd}
+ v(xclear10_3.q)=0 v(xclear10_3.qn)={vdd}
+ v(xset01_1.q)={vdd} v(xset01_1.qn)=0 v(xset01_2.q)={vdd} v(xset01_2.qn)=0
+ v(xclear01_1.q)=0 v(xclear01_1.qn)={vdd} v(xclear01_2.q)=0 v(xclear01_2.qn)={vdd}
+ v(xclear01_3.q)=0 v(xclear01_3.qn)={vdd}
+ v(xset00_1.q)={vdd} v(xset00_1.qn)=0 v(xset00_2.q)={vdd} v(xset00_2.qn)=0
+ v(xclear00_1.q)=0 v(xclear00_1.qn)={vdd} v(xclear00_2.q)=0 v(xclear00_2.qn)={vdd}
+ v(xclear00_3.q)=0 v(xclear00_3.qn)={vdd}

* Probe of case 11 that always crosses 10% once after A's edge. It stays high until the edge
* starts, and a line that never falls is met by the give-up rail at 2.5 ns, about 1.95 ns late.
vwait wait 0 pwl(0 {vdd} 0.5n {vdd} 0.51n 0)
vgive_up give_up 0 pwl(0 {vdd} 2.5n {vdd} 2.51n 0)
bprobe11 probe11 0 v=min(max(v(f11), v(wait)), v(give_up))

.tran 20p 21n

* Fall of case 11, A rising through 50% to the line at 10% of VDD
.meas tran a11_rise when v(a11)='vdd/2' rise=1
.meas tran f11_low when v(probe11)='0.1*vdd' fall=1

* Lowest line of each held case over the run, 20 ns after A's edge
.meas tran min_10 min v(f10) from=0 to=21n
.meas tran min_01 min v(f01) from=0 to=21n
.meas tran min_00 min v(f00) from=0 to=21n

* Figures
.meas tran fall_11_ns param='(f11_low - a11_rise)*1e9'
.meas tran lowest_10 param='min_10/vdd'
.meas tran lowest_01 param='min_01/vdd'
.meas tran lowest_00 param='min_00/vdd'
.meas tran errors param='(fall_11_ns > 1) + (lowest_10 < 0.9) + (lowest_01 < 0.9) + (lowest_00 < 0.9)'
.end
