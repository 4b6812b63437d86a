cfgbit: fe_cfgbit's four writes with a 1.0 ns WN low pulse, and its stored value under a toggling D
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

.ic v(q01)=0 v(qn01)={vdd} v(q11)={vdd} v(qn11)=0 v(q10)={vdd} v(qn10)=0 v(q00)=0 v(qn00)={vdd}
+ v(qs0)=0 v(qns0)={vdd} v(qs1)={vdd} v(qns1)=0

.tran 2p 13n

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

* Q 1.5 ns after WN rose, wrong outside its new rail's 10% band
.meas tran end_01 find v(q01) at=3.5n
.meas tran end_11 find v(q11) at=3.5n
.meas tran end_10 find v(q10) at=3.5n
.meas tran end_00 find v(q00) at=3.5n

* Stored values while D toggles
.meas tran most_s0 max v(qs0) from=1.5n to=13n
.meas tran least_s1 min v(qs1) from=1.5n to=13n

* Figures
.meas tran write_ns param='max(max(write_01_s, write_11_s), max(write_10_s, write_00_s))*1e9'
.meas tran wn_pulse_ns param='wn_pulse_s*1e9'
.meas tran write_errors param='(end_01 < 0.9*vdd) + (end_10 > 0.1*vdd) + (end_11 < 0.9*vdd) + (end_00 > 0.1*vdd)'
.meas tran disturb_errors param='(most_s0 > vdd/2) + (least_s1 < vdd/2)'
.end
