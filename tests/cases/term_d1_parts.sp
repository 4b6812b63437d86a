term_d1_parts: the two sides of term_d1_margin in separate circuits, for tests/test_term_bench.py
* fe_dly drives the D1 of a head that one crosspoint discharges, as in the slice's evaluate, for the
* time from REQ to D1. A second head on the same REQ, with D1 held low, discharges X1 through one set
* crosspoint whose literal rises 0.25 ns after REQ, for the time from REQ to X1 at 10% of VDD. Both
* lines carry the loads of benches/term.sp.
.param ramp=50p latest_literal=0.25n

vaux aux 0 {vdd}
vreq req 0 pwl(0 0 1n 0 {1n + ramp} {vdd})
vlit lit 0 pwl(0 0 {1n + latest_literal} 0 {1n + latest_literal + ramp} {vdd})
vlow low 0 0

* D1 side
xdly req d1 d2 done aux 0 fe_dly
xdelayed req d1 d2 f_delayed t_delayed aux 0 fe_pterm
xdelayed1 lit 0 aux f_delayed aux 0 fe_xpt
xdelayed2 low 0 aux f_delayed aux 0 fe_xpt
xdelayed3 low 0 aux f_delayed aux 0 fe_xpt
cf_delayed f_delayed 0 11.1f

* Discharge side
xheld req low aux f_held t_held aux 0 fe_pterm
xheld1 lit 0 aux f_held aux 0 fe_xpt
xheld2 low 0 aux f_held aux 0 fe_xpt
xheld3 low 0 aux f_held aux 0 fe_xpt
cf_held f_held 0 11.1f

.ic v(xdelayed1.q)={vdd} v(xdelayed1.qn)=0 v(xdelayed2.q)={vdd} v(xdelayed2.qn)=0 v(xdelayed3.q)={vdd}
+ v(xdelayed3.qn)=0 v(xheld1.q)={vdd} v(xheld1.qn)=0 v(xheld2.q)={vdd} v(xheld2.qn)=0
+ v(xheld3.q)={vdd} v(xheld3.qn)=0

.tran 2p 5n
.meas tran req_rise when v(req)='vdd/2' rise=1
.meas tran d1_rise when v(d1)='vdd/2' rise=1
.meas tran x1_low when v(xheld.x1)='0.1*vdd' fall=1
.meas tran first_ps param='(d1_rise - req_rise)*1e12'
.meas tran discharge_ps param='(x1_low - req_rise)*1e12'
.end
