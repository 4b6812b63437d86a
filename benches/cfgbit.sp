cfgbit: the four writes of fe_cfgbit and of fe_xpt's bit with a 1.0 ns WN low pulse, and fe_cfgbit's stored value under a toggling D
* signoff supplies the models, {vdd} and the extracted cells, the kit's included.
* Every D and WN comes from its own sg13g2_inv_1, the kit's weakest driver, fed by a 50 ps ramp.
* Each instance starts at its stored value by .ic; instance names give the stored and written value.

vaux aux 0 {vdd}

* Writes: D steady at the new value, WN low from 1.0 ns to 2.0 ns at the driver input
vwrite_on write_in 0 pwl(0 0 1.0n 0 1.05n {vdd} 2.0n {vdd} 2.05n 0)
vd_high d_high_in 0 0
vd_low d_low_in 0 {vdd}

xd01 d01 d_high_in aux 0 sg13g2_inv_1
xw01 wn01 write_in aux 0 sg13g2_inv_1
x01 d01 wn01 q01 qn01 aux 0 fe_cfgbit

xd11 d11 d_high_in aux 0 sg13g2_inv_1
xw11 wn11 write_in aux 0 sg13g2_inv_1
x11 d11 wn11 q11 qn11 aux 0 fe_cfgbit

xd10 d10 d_low_in aux 0 sg13g2_inv_1
xw10 wn10 write_in aux 0 sg13g2_inv_1
x10 d10 wn10 q10 qn10 aux 0 fe_cfgbit

xd00 d00 d_low_in aux 0 sg13g2_inv_1
xw00 wn00 write_in aux 0 sg13g2_inv_1
x00 d00 wn00 q00 qn00 aux 0 fe_cfgbit

* fe_xpt's bit: the same four writes with A high and PD on a line of 17 fF pulled up to VDD
va_high a_high 0 {vdd}

xdx01 dx01 d_high_in aux 0 sg13g2_inv_1
xwx01 wnx01 write_in aux 0 sg13g2_inv_1
xx01 a_high dx01 wnx01 pdx01 aux 0 fe_xpt
rpdx01 pdx01 aux 100k
cpdx01 pdx01 0 17f

xdx11 dx11 d_high_in aux 0 sg13g2_inv_1
xwx11 wnx11 write_in aux 0 sg13g2_inv_1
xx11 a_high dx11 wnx11 pdx11 aux 0 fe_xpt
rpdx11 pdx11 aux 100k
cpdx11 pdx11 0 17f

xdx10 dx10 d_low_in aux 0 sg13g2_inv_1
xwx10 wnx10 write_in aux 0 sg13g2_inv_1
xx10 a_high dx10 wnx10 pdx10 aux 0 fe_xpt
rpdx10 pdx10 aux 100k
cpdx10 pdx10 0 17f

xdx00 dx00 d_low_in aux 0 sg13g2_inv_1
xwx00 wnx00 write_in aux 0 sg13g2_inv_1
xx00 a_high dx00 wnx00 pdx00 aux 0 fe_xpt
rpdx00 pdx00 aux 100k
cpdx00 pdx00 0 17f

* Disturb: WN held high, D toggled ten times, one edge every nanosecond from 2 ns
vhold hold_in 0 0
vtoggle toggle_in 0 pwl(0 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0
+ 6n 0 6.05n {vdd} 7n {vdd} 7.05n 0 8n 0 8.05n {vdd} 9n {vdd} 9.05n 0 10n 0 10.05n {vdd}
+ 11n {vdd} 11.05n 0)

xds0 ds0 toggle_in aux 0 sg13g2_inv_1
xws0 wns0 hold_in aux 0 sg13g2_inv_1
xs0 ds0 wns0 qs0 qns0 aux 0 fe_cfgbit

xds1 ds1 toggle_in aux 0 sg13g2_inv_1
xws1 wns1 hold_in aux 0 sg13g2_inv_1
xs1 ds1 wns1 qs1 qns1 aux 0 fe_cfgbit

* Probes that always cross Q's new band once after WN falls. A write that moves Q is met by the
* far rail at 2.9 ns, so one that never arrives reads as 1.9 ns late. A write that keeps Q is
* met by the far rail before WN falls, so it crosses again only after a dip.
vlate_high late_high 0 pwl(0 0 2.9n 0 2.91n {vdd})
vlate_low late_low 0 pwl(0 {vdd} 2.9n {vdd} 2.91n 0)
vearly_high early_high 0 pwl(0 0 0.95n 0 0.96n {vdd})
vearly_low early_low 0 pwl(0 {vdd} 0.95n {vdd} 0.96n 0)
bprobe01 probe01 0 v=max(v(q01), v(late_high))
bprobe10 probe10 0 v=min(v(q10), v(late_low))
bprobe11 probe11 0 v=min(v(q11), v(early_high))
bprobe00 probe00 0 v=max(v(q00), v(early_low))
bprobex01 probex01 0 v=max(v(xx01.q), v(late_high))
bprobex10 probex10 0 v=min(v(xx10.q), v(late_low))
bprobex11 probex11 0 v=min(v(xx11.q), v(early_high))
bprobex00 probex00 0 v=max(v(xx00.q), v(early_low))

.ic v(q01)=0 v(qn01)={vdd} v(q11)={vdd} v(qn11)=0 v(q10)={vdd} v(qn10)=0 v(q00)=0 v(qn00)={vdd}
+ v(qs0)=0 v(qns0)={vdd} v(qs1)={vdd} v(qns1)=0
+ v(xx01.q)=0 v(xx01.qn)={vdd} v(xx11.q)={vdd} v(xx11.qn)=0 v(xx10.q)={vdd} v(xx10.qn)=0
+ v(xx00.q)=0 v(xx00.qn)={vdd} v(pdx01)={vdd} v(pdx11)={vdd} v(pdx10)={vdd} v(pdx00)={vdd}

* A 10 ps step: the write times agree with a 2 ps step's within 0.1% at typ
.tran 10p 13n

* Write times, WN falling through 50% to Q within 10% of its new rail
.meas tran write_01_s trig v(wn01) val='vdd/2' fall=1 targ v(probe01) val='0.9*vdd' rise=1
.meas tran write_10_s trig v(wn10) val='vdd/2' fall=1 targ v(probe10) val='0.1*vdd' fall=1
.meas tran wn11_fall when v(wn11)='vdd/2' fall=1
.meas tran wn00_fall when v(wn00)='vdd/2' fall=1
.meas tran back_11 when v(probe11)='0.9*vdd' rise=last
.meas tran back_00 when v(probe00)='0.1*vdd' fall=last
.meas tran write_11_s param='back_11 - wn11_fall'
.meas tran write_00_s param='back_00 - wn00_fall'
.meas tran wn_pulse_s trig v(wn01) val='vdd/2' fall=1 targ v(wn01) val='vdd/2' rise=1

* The same for fe_xpt's bit
.meas tran xpt_write_01_s trig v(wnx01) val='vdd/2' fall=1 targ v(probex01) val='0.9*vdd' rise=1
.meas tran xpt_write_10_s trig v(wnx10) val='vdd/2' fall=1 targ v(probex10) val='0.1*vdd' fall=1
.meas tran wnx11_fall when v(wnx11)='vdd/2' fall=1
.meas tran wnx00_fall when v(wnx00)='vdd/2' fall=1
.meas tran xpt_back_11 when v(probex11)='0.9*vdd' rise=last
.meas tran xpt_back_00 when v(probex00)='0.1*vdd' fall=last
.meas tran xpt_write_11_s param='xpt_back_11 - wnx11_fall'
.meas tran xpt_write_00_s param='xpt_back_00 - wnx00_fall'

* Q 1.5 ns after WN rose, wrong outside its new rail's 10% band
.meas tran end_01 find v(q01) at=3.5n
.meas tran end_11 find v(q11) at=3.5n
.meas tran end_10 find v(q10) at=3.5n
.meas tran end_00 find v(q00) at=3.5n
.meas tran xpt_end_01 find v(xx01.q) at=3.5n
.meas tran xpt_end_11 find v(xx11.q) at=3.5n
.meas tran xpt_end_10 find v(xx10.q) at=3.5n
.meas tran xpt_end_00 find v(xx00.q) at=3.5n

* Stored values while D toggles
.meas tran most_s0 max v(qs0) from=1.5n to=13n
.meas tran least_s1 min v(qs1) from=1.5n to=13n

* Figures
.meas tran write_ns param='max(max(write_01_s, write_11_s), max(write_10_s, write_00_s))*1e9'
.meas tran wn_pulse_ns param='wn_pulse_s*1e9'
.meas tran write_errors param='(end_01 < 0.9*vdd) + (end_10 > 0.1*vdd) + (end_11 < 0.9*vdd) + (end_00 > 0.1*vdd)'
.meas tran xpt_write_ns param='max(max(xpt_write_01_s, xpt_write_11_s), max(xpt_write_10_s, xpt_write_00_s))*1e9'
.meas tran xpt_write_errors param='(xpt_end_01 < 0.9*vdd) + (xpt_end_10 > 0.1*vdd) + (xpt_end_11 < 0.9*vdd) + (xpt_end_00 > 0.1*vdd)'
.meas tran disturb_errors param='(most_s0 > vdd/2) + (least_s1 < vdd/2)'
.end
