visoran startup
.include cells/tia.spice
.include cells/pd_stage.spice
.include cells/tune_loop.spice
.include cells/visoran.spice
.include benches/photodiode.spice
.include benches/controls.spice
.include benches/receiver.spice
.option method=gear reltol=1e-4

* 2 us vdd ramp and 1 us vddd ramp, each from its own start time
.param trim=16 zcode=0 test=0 iph=0
.param vdd_start=0 vddd_start=1u
vdd vdd 0 pwl(0 0 {vdd_start + 1n} 0 {vdd_start + 2u} {vdd})
vddd vddd 0 pwl(0 0 {vddd_start + 1n} 0 {vddd_start + 1u} {vddd})
vlight light 0 {iph}
.model rx_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rx_ctrl.vvp"]
xctl t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd 0 static_controls trim={trim} zcode={zcode} test={test} start={vddd_start + 1u}
xb in out atb vdd 0 vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj receiver_bench diffusion=0.3

.control
save v(xb.xdut.vb) v(xb.xdut.xtune.rout) v(xb.xdut.xtune.tap) v(xb.xdut.ten) v(xb.xdut.ien) v(atb)

* a run that ends with the replica off its tap has not settled, whatever Vb does
* the step is kept short because the level shifters' inputs float while vddd is off
* vdd first
tran 10n 25u 0 10n
let vb = v(xb.xdut.vb)
let vb_end = vb[length(vb) - 1]
let lock_mv = 1e3 * abs(v(xb.xdut.xtune.rout)[length(vb) - 1] - v(xb.xdut.xtune.tap)[length(vb) - 1])
let vb_err = abs(vb - vb_end) / vb_end
meas tran t_vdd_first when vb_err=0.01 fall=last
let settle_vdd_first_us = t_vdd_first * 1e6 + 1e3 * (lock_mv gt 5)
set lock_vdd_first_mv = $&lock_mv
set vb_vdd_first = $&vb_end
set settle_vdd_first_us = $&settle_vdd_first_us

* vddd first
alterparam vdd_start=1.5u
alterparam vddd_start=0
reset
tran 10n 25u 0 10n
let vb = v(xb.xdut.vb)
let vb_end = vb[length(vb) - 1]
let lock_mv = 1e3 * abs(v(xb.xdut.xtune.rout)[length(vb) - 1] - v(xb.xdut.xtune.tap)[length(vb) - 1])
let vb_err = abs(vb - vb_end) / vb_end
meas tran t_vddd_first when vb_err=0.01 fall=last
let settle_vddd_first_us = (t_vddd_first - 1.5u) * 1e6 + 1e3 * (lock_mv gt 5)
set lock_vddd_first_mv = $&lock_mv
set settle_vddd_first_us = $&settle_vddd_first_us

* vddd held at 0 for 20 us
alterparam vdd_start=0
alterparam vddd_start=20u
reset
tran 10n 40u 0 10n
meas tran hold_tap_v max v(xb.xdut.ten) from=3u to=20u
meas tran hold_inj_v max v(xb.xdut.ien) from=3u to=20u
meas tran hold_atb_v max v(atb) from=3u to=20u
let hold_atb_na = hold_atb_v / 10meg * 1e9
let vb = v(xb.xdut.vb)
let vb_end = vb[length(vb) - 1]
let vb_err = abs(vb - vb_end) / vb_end
meas tran t_hold when vb_err=0.01 fall=last
let settle_after_vddd_us = (t_hold - 20u) * 1e6
let settle_after_vddd_us = settle_after_vddd_us * (settle_after_vddd_us gt 0)

let first = $settle_vdd_first_us
let second = $settle_vddd_first_us
let later = second gt first
let vb_settle_us = later * second + (1 - later) * first
echo "vb_v = $vb_vdd_first"
echo "lock_vdd_first_mv = $lock_vdd_first_mv"
echo "lock_vddd_first_mv = $lock_vddd_first_mv"
echo "settle_vdd_first_us = $settle_vdd_first_us"
echo "settle_vddd_first_us = $settle_vddd_first_us"
echo "settle_after_vddd_us = $&settle_after_vddd_us"
echo "hold_tap_v = $&hold_tap_v"
echo "hold_inj_v = $&hold_inj_v"
echo "hold_atb_na = $&hold_atb_na"
echo "vb_settle_us = $&vb_settle_us"
.endc
.end
