visoran func
.include cells/tia.spice
.include cells/pd_stage.spice
.include cells/tune_loop.spice
.include cells/visoran.spice
.include benches/photodiode.spice
.include benches/controls.spice
.include benches/receiver.spice
.option method=gear reltol=1e-4

* power-up, vdd first
vdd vdd 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 1u 0 2u {vddd})

* pins at trim 16, zero off, test off, through rx_ctrl once vddd is up
.param trim=16 zcode=0 test=0
.model rx_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rx_ctrl.vvp"]
xctl t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd 0 static_controls trim={trim} zcode={zcode} test={test} start=2u

* 10 uA photodiode pulse once the tuning loop has settled
vlight light 0 pwl(0 0 25u 0 25.05u 10u)
xb in out atb vdd 0 vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj receiver_bench diffusion=0.3

.control
save v(out) v(in) v(xb.xdut.vo1) v(xb.xdut.vb) v(xb.xdut.va) v(xb.xdut.xtune.rout) v(xb.xdut.xtune.tap)
save v(t0) v(t1) v(t2) v(t3) v(t4) v(zon) v(tap) v(inj) v(vddd)
tran 20n 35u 0 50n
meas tran out_dark avg v(out) from=22u to=25u
meas tran out_lit avg v(out) from=32u to=35u
meas tran vin_dark avg v(in) from=22u to=25u
meas tran vin_lit avg v(in) from=32u to=35u
meas tran vo1_dark avg v(xb.xdut.vo1) from=22u to=25u
meas tran vo1_lit avg v(xb.xdut.vo1) from=32u to=35u
meas tran rep_out find v(xb.xdut.xtune.rout) at=25u
meas tran rep_tap find v(xb.xdut.xtune.tap) at=25u
meas tran vb_v find v(xb.xdut.vb) at=25u
meas tran va_v find v(xb.xdut.va) at=25u
meas tran level_vddd find v(vddd) at=24u
meas tran level_t4 find v(t4) at=24u
meas tran level_t3 find v(t3) at=24u
meas tran level_t2 find v(t2) at=24u
meas tran level_t1 find v(t1) at=24u
meas tran level_t0 find v(t0) at=24u
meas tran level_zon find v(zon) at=24u
meas tran level_tap find v(tap) at=24u
meas tran level_inj find v(inj) at=24u
let half = level_vddd / 2
let line_trim = 16 * (level_t4 gt half) + 8 * (level_t3 gt half) + 4 * (level_t2 gt half) + 2 * (level_t1 gt half) + (level_t0 gt half)
let line_other = (level_zon gt half) + (level_tap gt half) + (level_inj gt half)
echo "line_trim = $&line_trim"
echo "line_other = $&line_other"
let swing_v = out_dark - out_lit
let zt_kohm = swing_v / 10u / 1e3
echo "out_dark_v = $&out_dark"
echo "vx_v = $&vin_dark"
echo "va_v = $&va_v"
echo "vb_v = $&vb_v"
let zt_tia_kohm = (vo1_dark - vo1_lit) / 10u / 1e3
let vin_shift_mv = (vin_dark - vin_lit) * 1e3
let lock_mv = (rep_out - rep_tap) * 1e3
echo "vo1_lit_v = $&vo1_lit"
echo "out_lit_v = $&out_lit"
echo "zt_tia_kohm = $&zt_tia_kohm"
echo "vin_shift_mv = $&vin_shift_mv"
echo "lock_mv = $&lock_mv"
echo "swing_v = $&swing_v"
echo "zt_kohm = $&zt_kohm"
shell exec sh $ROOT/benches/cputime.sh
.endc
.end
