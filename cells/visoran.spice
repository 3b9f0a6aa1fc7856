.subckt visoran in out atb iref vdd vss vddd c_t0 c_t1 c_t2 c_t3 c_t4 c_zon c_z0 c_z1 c_z2 c_tap c_inj

* signal path
xtia in vo1 vas vbs ib1 vdd vss tia
xpd vo1 out vas vbs ib2 zon z0 z1 z2 zonb z0b z1b z2b vdd vss pd_stage

* tuning, bias, test
xtune va vb vas vbs vx ib3 ib4 ib5 ib6 t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b vdd vss tune_loop
xbias vgn vcn vx ib1 ib2 ib3 ib4 ib5 ib6 vdd vss bias
xinj iref in out atb ien ienb ten tenb vgn vcn vdd vss test_inj

* control shifters, held at reset while vddd is low
xmon vddd hold vdd vss vddd_mon
xls_t0 c_t0 t0 t0b hold vddd vdd vss lshv
xls_t1 c_t1 t1 t1b hold vddd vdd vss lshv
xls_t2 c_t2 t2 t2b hold vddd vdd vss lshv
xls_t3 c_t3 t3 t3b hold vddd vdd vss lshv
xls_zon c_zon zon zonb hold vddd vdd vss lshv
xls_z0 c_z0 z0 z0b hold vddd vdd vss lshv
xls_z1 c_z1 z1 z1b hold vddd vdd vss lshv
xls_z2 c_z2 z2 z2b hold vddd vdd vss lshv
xls_tap c_tap ten tenb hold vddd vdd vss lshv
xls_inj c_inj ien ienb hold vddd vdd vss lshv

* trim msb resets high, so its shifter takes the inverted bit and swaps its outputs
xinv_t4 c_t4n c_t4 vddd vss sg13g2_inv_1
xls_t4 c_t4n t4b t4 hold vddd vdd vss lshv

* estimated wire loads between blocks
cw_in in vss 30f
cw_vo1 vo1 vss 40f
cw_out out vss 40f
cw_va va vss 60f
cw_vb vb vss 60f
cw_vas vas vss 60f
cw_vbs vbs vss 60f
cw_vx vx vss 20f
cw_vgn vgn vss 20f
cw_vcn vcn vss 20f
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_ib3 ib3 vss 20f
cw_ib4 ib4 vss 20f
cw_ib5 ib5 vss 20f
cw_ib6 ib6 vss 20f
cw_hold hold vss 30f
cw_t0 t0 vss 10f
cw_t1 t1 vss 10f
cw_t2 t2 vss 10f
cw_t3 t3 vss 10f
cw_t4 t4 vss 10f
cw_t0b t0b vss 10f
cw_t1b t1b vss 10f
cw_t2b t2b vss 10f
cw_t3b t3b vss 10f
cw_t4b t4b vss 10f
cw_zon zon vss 10f
cw_z0 z0 vss 10f
cw_z1 z1 vss 10f
cw_z2 z2 vss 10f
cw_zonb zonb vss 10f
cw_z0b z0b vss 10f
cw_z1b z1b vss 10f
cw_z2b z2b vss 10f
cw_ten ten vss 10f
cw_tenb tenb vss 10f
cw_ien ien vss 10f
cw_ienb ienb vss 10f
.ends
