visoran startup
.include cells/tia.spice
.include cells/pd_stage.spice
.include cells/tune_loop.spice
.include cells/visoran.spice
.include benches/photodiode.spice
.include benches/controls.spice
.option method=gear reltol=1e-4

* receiver_bench with the iref source on a control of its own (10 uA at ion = 1),
* because the fixture ties iref to the vdd ramp
.subckt receiver_bench_iref in out atb vdd vss vddd light ion t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj
+ params: test=0 diffusion=0.3 acmag=0 rshunt=100meg
xpd in vss light photodiode test={test} diffusion={diffusion} acmag={acmag}

* smu-class reference source
giref vss iref ion vss 10u
rref iref vss {rshunt}

* next stage and tester
cout out vss 0.5p
catb atb vss 10p
ratb atb vss 10meg

xdut in out atb iref vdd vss vddd t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj visoran
.ends

* 2 us vdd ramp and 1 us vddd ramp, each from its own start time
* iref follows the vdd ramp, as a tester applies it, unless moved
.param trim=16 zcode=0 test=0 iph=0
.param vdd_start=0 vddd_start=1u iref_start=0 iref_rise=2u
vdd vdd 0 pwl(0 0 {vdd_start + 1n} 0 {vdd_start + 2u} {vdd})
vddd vddd 0 pwl(0 0 {vddd_start + 1n} 0 {vddd_start + 1u} {vddd})
vion ion 0 pwl(0 0 {iref_start + 1n} 0 {iref_start + iref_rise} 1)
vlight light 0 {iph}
xctl t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd 0 static_controls trim={trim} zcode={zcode} test={test}
xb in out atb vdd 0 vddd light ion t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj receiver_bench_iref diffusion=0.3

.control
save v(xb.xdut.vb) v(xb.xdut.xtune.rout) v(xb.xdut.xtune.tap) v(xb.xdut.ten) v(xb.xdut.ien) v(atb)
+ v(in) v(out) v(xb.iref) v(xb.xdut.vgn) v(xb.xdut.vx)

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
let vx_end = v(xb.xdut.vx)[length(vb) - 1]
set vx_vdd_first = $&vx_end
set settle_vdd_first_us = $&settle_vdd_first_us

* vddd first
alterparam vdd_start=1.5u
alterparam iref_start=1.5u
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
alterparam iref_start=0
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
set settle_after_vddd_us = $&settle_after_vddd_us
set hold_tap_v = $&hold_tap_v
set hold_inj_v = $&hold_inj_v
set hold_atb_na = $&hold_atb_na

* iref 10 us ahead of vdd, vddd first
alterparam vdd_start=10u
alterparam vddd_start=0
alterparam iref_rise=100n
reset
tran 10n 35u 0 10n
meas tran pin_off_a max v(xb.iref) from=0 to=10u
meas tran pin_max_a max v(xb.iref)
meas tran vgn_max_a max v(xb.xdut.vgn)
meas tran in_min_a min v(in)
meas tran out_min_a min v(out)
meas tran atb_min_a min v(atb)
let vb = v(xb.xdut.vb)
let vb_end = vb[length(vb) - 1]
let pin_end_a = v(xb.iref)[length(vb) - 1]
let lock_mv = 1e3 * abs(v(xb.xdut.xtune.rout)[length(vb) - 1] - v(xb.xdut.xtune.tap)[length(vb) - 1])
let vb_err = abs(vb - vb_end) / vb_end
meas tran t_iref_a when vb_err=0.01 fall=last
let settle_iref_a_us = (t_iref_a - 10u) * 1e6 + 1e3 * (lock_mv gt 5)
set lock_iref_a_mv = $&lock_mv
set vb_iref_a = $&vb_end
set pin_end_a = $&pin_end_a
set settle_iref_a_us = $&settle_iref_a_us
set pin_off_a = $&pin_off_a
set pin_max_a = $&pin_max_a
set vgn_max_a = $&vgn_max_a
set in_min_a = $&in_min_a
set out_min_a = $&out_min_a
set atb_min_a = $&atb_min_a

* iref 10 us ahead of vdd, vddd last
alterparam vddd_start=14u
reset
tran 10n 35u 0 10n
meas tran pin_off_b max v(xb.iref) from=0 to=10u
meas tran pin_max_b max v(xb.iref)
meas tran vgn_max_b max v(xb.xdut.vgn)
meas tran in_min_b min v(in)
meas tran out_min_b min v(out)
meas tran atb_min_b min v(atb)
let vb = v(xb.xdut.vb)
let vb_end = vb[length(vb) - 1]
let pin_end_b = v(xb.iref)[length(vb) - 1]
let lock_mv = 1e3 * abs(v(xb.xdut.xtune.rout)[length(vb) - 1] - v(xb.xdut.xtune.tap)[length(vb) - 1])
let vb_err = abs(vb - vb_end) / vb_end
meas tran t_iref_b when vb_err=0.01 fall=last
let settle_iref_b_us = (t_iref_b - 10u) * 1e6 + 1e3 * (lock_mv gt 5)
set lock_iref_b_mv = $&lock_mv
set settle_iref_b_us = $&settle_iref_b_us
set pin_off_b = $&pin_off_b
set pin_max_b = $&pin_max_b
set vgn_max_b = $&vgn_max_b
set in_min_b = $&in_min_b
set out_min_b = $&out_min_b
set atb_min_b = $&atb_min_b

* iref 10 us after both supplies
alterparam vdd_start=0
alterparam vddd_start=1u
alterparam iref_start=10u
reset
tran 10n 35u 0 10n
meas tran pin_max_c max v(xb.iref)
meas tran vgn_max_c max v(xb.xdut.vgn)
meas tran in_min_c min v(in)
meas tran out_min_c min v(out)
meas tran atb_min_c min v(atb)
let vb = v(xb.xdut.vb)
let vb_end = vb[length(vb) - 1]
let lock_mv = 1e3 * abs(v(xb.xdut.xtune.rout)[length(vb) - 1] - v(xb.xdut.xtune.tap)[length(vb) - 1])
let vb_err = abs(vb - vb_end) / vb_end
meas tran t_iref_c when vb_err=0.01 fall=last
let settle_iref_c_us = (t_iref_c - 10u) * 1e6 + 1e3 * (lock_mv gt 5)
set lock_iref_c_mv = $&lock_mv
set settle_iref_c_us = $&settle_iref_c_us

compose settles values $settle_vdd_first_us $settle_vddd_first_us $settle_iref_a_us $settle_iref_b_us $settle_iref_c_us
compose pin_off values $pin_off_a $pin_off_b
compose pin_max values $pin_max_a $pin_max_b $&pin_max_c
compose vgn_top values $vgn_max_a $vgn_max_b $&vgn_max_c
compose in_low values $in_min_a $in_min_b $&in_min_c
compose out_low values $out_min_a $out_min_b $&out_min_c
compose atb_low values $atb_min_a $atb_min_b $&atb_min_c
let vb_settle_us = vecmax(settles)
let pin_off_v = vecmax(pin_off)
let pin_max_v = vecmax(pin_max)
let vgn_max_v = vecmax(vgn_top)
let in_min_v = vecmin(in_low)
let out_min_v = vecmin(out_low)
let atb_min_v = vecmin(atb_low)
echo "vb_v = $vb_vdd_first"
echo "vx_v = $vx_vdd_first"
echo "lock_vdd_first_mv = $lock_vdd_first_mv"
echo "lock_vddd_first_mv = $lock_vddd_first_mv"
echo "settle_vdd_first_us = $settle_vdd_first_us"
echo "settle_vddd_first_us = $settle_vddd_first_us"
echo "settle_after_vddd_us = $settle_after_vddd_us"
echo "hold_tap_v = $hold_tap_v"
echo "hold_inj_v = $hold_inj_v"
echo "hold_atb_na = $hold_atb_na"
echo "vb_iref_first_v = $vb_iref_a"
echo "lock_iref_vddd_first_mv = $lock_iref_a_mv"
echo "lock_iref_vddd_last_mv = $lock_iref_b_mv"
echo "settle_iref_vddd_first_us = $settle_iref_a_us"
echo "settle_iref_vddd_last_us = $settle_iref_b_us"
echo "lock_iref_last_mv = $lock_iref_c_mv"
echo "settle_iref_last_us = $settle_iref_c_us"
echo "pin_vdd_off_v = $&pin_off_v"
echo "pin_max_v = $&pin_max_v"
echo "pin_end_v = $pin_end_a"
echo "vgn_max_v = $&vgn_max_v"
echo "in_min_v = $&in_min_v"
echo "out_min_v = $&out_min_v"
echo "atb_min_v = $&atb_min_v"
echo "vb_settle_us = $&vb_settle_us"
.endc
.end
