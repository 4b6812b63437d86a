Second estimate of fe_cfgbit's write time: one bit written four times in turn
* tests/test_cfgbit.py prepends the models, vdd and the cells.
* D and WN come from sg13g2_inv_1, as in benches/cfgbit.sp, but one bit takes all four writes:
* 1 over 0, 1 over 1, 0 over 1 and 0 over 0, with WN low for 1.0 ns at the driver input
* from 1, 4, 7 and 10 ns. D changes at 6 ns, between the second and third writes.

vaux aux 0 {vdd}
vwrite write_in 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0
+ 7n 0 7.05n {vdd} 8n {vdd} 8.05n 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0)
vdata data_in 0 pwl(0 0 6n 0 6.05n {vdd})

xd d data_in aux 0 sg13g2_inv_1
xw wn write_in aux 0 sg13g2_inv_1
xbit d wn q qn aux 0 fe_cfgbit

.ic v(q)=0 v(qn)={vdd}
.tran 2p 13n

.control
set wr_singlescale
set wr_vecnames
run
wrdata writes.dat v(d) v(wn) v(q)
.endc
.end
