term: the single-term slice, with fe_pterm, fe_oterm and fe_dly on their largest loads
* signoff supplies the models, {vdd} and the extracted cells, the kit's included.
* benches/term.py judges the waveforms this deck writes (doc/cells.md, The single-term slice).
* Three fe_xpt on F, one for each input with its own bit, and an OR-plane fe_xpt on L driven by T.
* F and L carry the rest of their largest loads as capacitors: three crosspoints with their bits
* clear and the wire on F, nine with their bits set and the wire on L. Bits are set by .ic.
.param f_rest=11.1f l_rest=31.8f y_load=5f latest_literal=0.25n ramp=50p
* Configuration: bit b and literal sense s of each input; a set bit with s = 1 reads the complement
.param b1=1 b2=1 b3=1 s1=0 s2=0 s3=0
* Phase lengths, set for each corner by the first pass of the control block
.param evaluate=6n precharge=2n
.param cycle={evaluate + precharge}

vaux aux 0 {vdd}

* REQ starts in precharge and rises at the end of each precharge
vreq req 0 dc {vdd} pulse(0 {vdd} {precharge} {ramp} {ramp} {evaluate - ramp} {cycle})

* Inputs x1 x2 x3 count 000 to 111, one vector each cycle, changing halfway through the precharge
vx1 x1 0 pulse(0 1 {4*cycle + precharge/2} 1p 1p {4*cycle - 1p} {8*cycle})
vx2 x2 0 pulse(0 1 {2*cycle + precharge/2} 1p 1p {2*cycle - 1p} {4*cycle})
vx3 x3 0 pulse(0 1 {cycle + precharge/2} 1p 1p {cycle - 1p} {2*cycle})

* Literals rise at the latest arrival after REQ and return to 0 as REQ falls
vopen open 0 pulse(0 1 {precharge + latest_literal} {ramp} {ramp} {evaluate - latest_literal - ramp} {cycle})
blit1 lit1 0 v = v(open) * {vdd} * ({s1} + (1 - 2*{s1}) * v(x1))
blit2 lit2 0 v = v(open) * {vdd} * ({s2} + (1 - 2*{s2}) * v(x2))
blit3 lit3 0 v = v(open) * {vdd} * ({s3} + (1 - 2*{s3}) * v(x3))

* The slice
xdly req d1 d2 done aux 0 fe_dly
xhead req d1 d2 f t aux 0 fe_pterm
xand1 lit1 0 aux f aux 0 fe_xpt
xand2 lit2 0 aux f aux 0 fe_xpt
xand3 lit3 0 aux f aux 0 fe_xpt
cf f 0 {f_rest}
xor t 0 aux l aux 0 fe_xpt
cl l 0 {l_rest}
xout req l y aux 0 fe_oterm
cy y 0 {y_load}

* The NAND's switching point: X1 driven through its flattened name in the DC sweep, where REQ and
* D1 are high, and let go for the transients
.param r_sweep=1
vsweep sweep 0 0
rsweep xhead.x1 sweep {r_sweep}

.ic v(xand1.q)={b1*vdd} v(xand1.qn)={(1-b1)*vdd} v(xand2.q)={b2*vdd} v(xand2.qn)={(1-b2)*vdd}
+ v(xand3.q)={b3*vdd} v(xand3.qn)={(1-b3)*vdd} v(xor.q)={vdd} v(xor.qn)=0

.control
dc vsweep 0 1 1m
meas dc switching when v(xhead.x2)=v(xhead.x1)
echo "switching_v = $&switching"
echo "$&switching" > term_switching.txt

* Phase lengths: evaluate until fe_dly's Y has risen, and 0.2 ns more; precharge 1 ns
alterparam r_sweep=1e15
alterparam evaluate=6n
alterparam precharge=1n
reset
tran 50p 7n
let half = 0.5 * v(aux)[0]
meas tran req_rise when v(req)=$&half rise=1
meas tran done_rise when v(done)=$&half rise=1
let evaluate_length = done_rise - req_rise + 0.2n
let fine_end = 1n + 3 * (evaluate_length + 1n)
let coarse_end = 1n + 8 * (evaluate_length + 1n)
set evaluate_time = "$&evaluate_length"
set fine_stop = "$&fine_end"
set coarse_stop = "$&coarse_end"
echo "evaluate_ns = $&evaluate_length"

* Fine pass: bits set, each crosspoint conducts on its input's 1; vectors 000, 001 and 010
alterparam evaluate=$evaluate_time
alterparam precharge=1n
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam s1=0
alterparam s2=0
alterparam s3=0
reset
tran 5p $fine_stop
set wr_singlescale
set wr_vecnames
wrdata term_fine.txt v(aux) v(req) v(x1) v(x2) v(x3) v(lit1) v(lit2) v(lit3) v(xand1.q) v(xand2.q) v(xand3.q) v(xhead.x1) v(d1) v(t) v(l) v(y) v(done)

* Coarse pass: the 27 configurations, each with its eight vectors
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  let use1 = floor($index / 9)
  let use2 = floor($index / 3) - 3 * floor($index / 9)
  let use3 = $index - 3 * floor($index / 3)
  let bit1 = use1 gt 0
  let bit2 = use2 gt 0
  let bit3 = use3 gt 0
  let sense1 = use1 eq 2
  let sense2 = use2 eq 2
  let sense3 = use3 eq 2
  alterparam b1=$&bit1
  alterparam b2=$&bit2
  alterparam b3=$&bit3
  alterparam s1=$&sense1
  alterparam s2=$&sense2
  alterparam s3=$&sense3
  reset
  tran 50p $coarse_stop
  wrdata term_coarse_$index v(aux) v(req) v(x1) v(x2) v(x3) v(lit1) v(lit2) v(lit3) v(xand1.q) v(xand2.q) v(xand3.q) v(t) v(y)
end
.endc
.end
