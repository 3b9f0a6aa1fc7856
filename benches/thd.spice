visoran thd
.include cells/tia.spice
.include cells/pd_stage.spice
.include cells/tune_loop.spice
.include cells/visoran.spice
.include benches/photodiode.spice
.include benches/controls.spice
.include benches/receiver.spice
.option method=gear reltol=1e-4

* 5 uA of light with 5 uA peak at 100 kHz, 0.5 V peak on OUT at 100 kohm
.param trim=16 zcode=0 test=0 iph=5u
.param f0=100k
vdd vdd 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vlight light 0 sin({iph} {iph} {f0} 20u)
.model rx_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rx_ctrl.vvp"]
xctl t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd 0 static_controls trim={trim} zcode={zcode} test={test} start=1u
xb in out atb vdd 0 vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj receiver_bench test={test} diffusion=0.3

* two periods to settle after power-up, then four periods for benches/fft.py
.control
save v(out)
tran 20n 80u 38u 20n
meas tran out_max max v(out)
meas tran out_min min v(out)
let out_peak_v = (out_max - out_min) / 2
echo "out_peak_v = $&out_peak_v"
set wr_singlescale
set wr_vecnames
wrdata thd_out.txt v(out)
.endc
.end
