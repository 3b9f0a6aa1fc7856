visoran ovd
.include cells/tia.spice
.include cells/pd_stage.spice
.include cells/tune_loop.spice
.include cells/visoran.spice
.include benches/photodiode.spice
.include benches/controls.spice
.include benches/receiver.spice
.option method=gear reltol=1e-4

* full scale once the tuning loop has settled after power-up
.param trim=16 zcode=0 test=0 iph=10u
vdd vdd 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vlight light 0 pwl(0 0 20u 0 20.05u {iph})
.model rx_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rx_ctrl.vvp"]
xctl t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd 0 static_controls trim={trim} zcode={zcode} test={test} start=1u
xb in out atb vdd 0 vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj receiver_bench diffusion=0.3

* threshold sense at a pair's vx: a diode-connected device of the pair's size at 100 nA x W/L,
* its source driven to the terminal where mb meets the otra input, its bulk at vss
.param pair_w=10u pair_l=40u
.subckt vt_sense gate vx vdd vss params: w=1u l=1u
evx s vss vx vss 1
isense vdd gate {100n * w / l}
xm gate gate s vss sg13_hv_nmos w={w} l={l} ng=1 as={w * 0.34u} ad={w * 0.34u} ps={2 * (w + 0.34u)} pd={2 * (w + 0.34u)}
.ends
xs_tia g_tia in vdd 0 vt_sense w={pair_w} l={pair_l}
xs_pd_in g_pd_in xb.xdut.xpd.n vdd 0 vt_sense w={pair_w} l={pair_l}
xs_pd_fb g_pd_fb xb.xdut.xpd.p vdd 0 vt_sense w={pair_w} l={pair_l}
xs_rep g_rep xb.xdut.xtune.rp vdd 0 vt_sense w={pair_w} l={pair_l}

.control
save v(xb.xdut.vb) v(xb.xdut.va) v(g_tia) v(g_pd_in) v(g_pd_fb) v(g_rep) v(in) v(xb.xdut.vx) v(xb.xdut.vo1) v(out)
tran 50n 28u 0 100n
meas tran vb find v(xb.xdut.vb) at=28u
meas tran va find v(xb.xdut.va) at=28u
meas tran gate_tia find v(g_tia) at=28u
meas tran gate_pd_in find v(g_pd_in) at=28u
meas tran gate_pd_fb find v(g_pd_fb) at=28u
meas tran gate_rep find v(g_rep) at=28u
meas tran vx_v find v(in) at=28u
meas tran vx_copy_v find v(xb.xdut.vx) at=28u
meas tran vo1_v find v(xb.xdut.vo1) at=28u
meas tran out_v find v(out) at=28u
let tia_mv = 1e3 * (vb - gate_tia)
let pd_in_mv = 1e3 * (vb - gate_pd_in)
let pd_fb_mv = 1e3 * (vb - gate_pd_fb)
let replica_mv = 1e3 * (vb - gate_rep)
let ma_tia_mv = 1e3 * (va - gate_tia)
let va_v = va
let vb_v = vb
let ga_over_g = ma_tia_mv / (1e3 * (va - vb))
echo "va_v = $&va_v"
echo "vb_v = $&vb_v"
echo "vx_v = $&vx_v"
echo "vx_copy_v = $&vx_copy_v"
echo "vo1_v = $&vo1_v"
echo "out_v = $&out_v"
echo "ma_tia_mv = $&ma_tia_mv"
echo "tia_mv = $&tia_mv"
echo "pd_in_mv = $&pd_in_mv"
echo "pd_fb_mv = $&pd_fb_mv"
echo "replica_mv = $&replica_mv"
echo "ga_over_g = $&ga_over_g"
.endc
.end
