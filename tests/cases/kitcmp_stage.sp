Second estimate of one kitcmp stage: sg13g2_inv_1 driver, the stage, four sg13g2_inv_1 loads
* tests/test_kitcmp.py prepends the models, vdd and the cells, and defines the
* subcircuit stage (A Y VDD VSS) around the cell under test.
* The input starts high, so the stage output falls first, unlike the bench.

vaux aux 0 {vdd}
vdut dut_vdd 0 {vdd}
vin in 0 pulse({vdd} 0 0.3n 50p 50p 0.95n 4n)

xdrive a in aux 0 sg13g2_inv_1
xdut a y dut_vdd 0 stage
xload1 l1 y aux 0 sg13g2_inv_1
xload2 l2 y aux 0 sg13g2_inv_1
xload3 l3 y aux 0 sg13g2_inv_1
xload4 l4 y aux 0 sg13g2_inv_1

.tran 1p 2.4n

.control
set wr_singlescale
set wr_vecnames
run
wrdata stage.dat v(a) v(y) i(vdut)
.endc
.end
