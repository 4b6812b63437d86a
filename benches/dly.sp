dly: fe_dly's first and fast pairs, on the loads of the single-term slice
* signoff supplies the models, {vdd} and the extracted cells, the kit's included.
* D1 and D2 drive fe_pterm's D1 and D2, whose F carries the largest F load, and Y a latch input
* of 5 fF. A is a 50 ps ramp from a source, rising at 1 ns and falling at 5 ns.
.param ramp=50p

vaux aux 0 {vdd}
va a 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 5n {vdd} {5n + ramp} 0)
xdly a d1 d2 y aux 0 fe_dly
xhead a d1 d2 f t aux 0 fe_pterm
cf f 0 16.7f
cy y 0 5f

.tran 2p 9n

.meas tran a_rise when v(a)='vdd/2' rise=1
.meas tran d1_rise when v(d1)='vdd/2' rise=1
.meas tran d2_rise when v(d2)='vdd/2' rise=1
.meas tran y_rise when v(y)='vdd/2' rise=1
.meas tran a_fall when v(a)='vdd/2' fall=1
.meas tran d1_fall when v(d1)='vdd/2' fall=1
.meas tran d2_fall when v(d2)='vdd/2' fall=1
.meas tran y_fall when v(y)='vdd/2' fall=1

* Delays in ps, and the fast pair over the first pair for each edge and the larger of the two
.meas tran first_rise_ps param='(d1_rise - a_rise)*1e12'
.meas tran first_fall_ps param='(d1_fall - a_fall)*1e12'
.meas tran fast_rise_ps param='(d2_rise - d1_rise)*1e12'
.meas tran fast_fall_ps param='(d2_fall - d1_fall)*1e12'
.meas tran tail_rise_ps param='(y_rise - d2_rise)*1e12'
.meas tran tail_fall_ps param='(y_fall - d2_fall)*1e12'
.meas tran line_rise_ps param='(y_rise - a_rise)*1e12'
.meas tran line_fall_ps param='(y_fall - a_fall)*1e12'
.meas tran fast_pair_ratio param='max(fast_rise_ps/first_rise_ps, fast_fall_ps/first_fall_ps)'
.end
