visoran idd
.include cells/tia.spice
.include cells/pd_stage.spice
.include cells/tune_loop.spice
.include cells/visoran.spice
.include benches/photodiode.spice
.include benches/controls.spice
.include benches/receiver.spice
.option method=gear reltol=1e-4

.param trim=16 zcode=0 test=0 iph=0
vdd vdd 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vlight light 0 {iph}
.model rx_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rx_ctrl.vvp"]
xctl t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd 0 static_controls trim={trim} zcode={zcode} test={test} start=1u
xb in out atb vdd 0 vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj receiver_bench test={test} diffusion=0.3

* idle current from a transient, because a failed operating point would pass as one
.control
save i(vdd) v(out)
tran 50n 20u 0 100n
meas tran idd_a avg i(vdd) from=18u to=20u
let idd_ma = -idd_a * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
