kitcmp: fe_inv_1 against sg13g2_inv_1, each driven by sg13g2_inv_1 and loading four sg13g2_inv_1
* signoff supplies the models, {vdd} and the extracted cells, the kit's included.
* Each stage under test has its own supply, so each energy is that stage's alone.
* Drivers and loads share vaux. Rise and fall name the edge of the stage output.
* The fe_buf_4 stage of the kit_buf4 rows joins this deck once fe_buf_4 is drawn.

* Supplies
vaux aux 0 {vdd}
vfe fe_vdd 0 {vdd}
vkit kit_vdd 0 {vdd}

* Ramp of 50 ps, rising at 0.2 ns and falling at 1.2 ns
* The drivers turn it into the stage input, 14 to 18 ps from 20% to 80%.
vin in 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)

* FERAL stage
xfe_drive fe_a in aux 0 sg13g2_inv_1
xfe fe_a fe_y fe_vdd 0 fe_inv_1
xfe_load1 fe_l1 fe_y aux 0 sg13g2_inv_1
xfe_load2 fe_l2 fe_y aux 0 sg13g2_inv_1
xfe_load3 fe_l3 fe_y aux 0 sg13g2_inv_1
xfe_load4 fe_l4 fe_y aux 0 sg13g2_inv_1

* Kit stage, whose ports come in the order Y A
xkit_drive kit_a in aux 0 sg13g2_inv_1
xkit kit_y kit_a kit_vdd 0 sg13g2_inv_1
xkit_load1 kit_l1 kit_y aux 0 sg13g2_inv_1
xkit_load2 kit_l2 kit_y aux 0 sg13g2_inv_1
xkit_load3 kit_l3 kit_y aux 0 sg13g2_inv_1
xkit_load4 kit_l4 kit_y aux 0 sg13g2_inv_1

.tran 1p 2.2n

* Delays, 50% of the stage input to 50% of its output
.meas tran fe_inv_fall_s trig v(fe_a) val='vdd/2' rise=1 targ v(fe_y) val='vdd/2' fall=1
.meas tran fe_inv_rise_s trig v(fe_a) val='vdd/2' fall=1 targ v(fe_y) val='vdd/2' rise=1
.meas tran kit_inv_fall_s trig v(kit_a) val='vdd/2' rise=1 targ v(kit_y) val='vdd/2' fall=1
.meas tran kit_inv_rise_s trig v(kit_a) val='vdd/2' fall=1 targ v(kit_y) val='vdd/2' rise=1

* Supply charge over both edges, from before the first to the settled end
* Integrate over the whole cycle: charge through the cell's coupling to VDD
* cancels only once every node is back at its starting level.
.meas tran fe_inv_charge_c integ i(vfe) from=0.1n to=2.2n
.meas tran kit_inv_charge_c integ i(vkit) from=0.1n to=2.2n

* Figures
.meas tran fe_inv_rise_ps param='fe_inv_rise_s*1e12'
.meas tran fe_inv_fall_ps param='fe_inv_fall_s*1e12'
.meas tran kit_inv_rise_ps param='kit_inv_rise_s*1e12'
.meas tran kit_inv_fall_ps param='kit_inv_fall_s*1e12'
.meas tran fe_inv_delay_ps param='(fe_inv_rise_ps+fe_inv_fall_ps)/2'
.meas tran kit_inv_delay_ps param='(kit_inv_rise_ps+kit_inv_fall_ps)/2'
.meas tran fe_inv_energy_fj param='-vdd*fe_inv_charge_c*1e15'
.meas tran kit_inv_energy_fj param='-vdd*kit_inv_charge_c*1e15'
.meas tran inv_delay_ratio param='fe_inv_delay_ps/kit_inv_delay_ps'
.meas tran inv_energy_ratio param='fe_inv_energy_fj/kit_inv_energy_fj'
.end
