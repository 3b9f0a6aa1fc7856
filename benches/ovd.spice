visoran overdrive
.include cells/tia.spice
.include cells/pd_stage.spice
.include cells/tune_loop.spice
.include cells/visoran.spice
.include benches/photodiode.spice
.include benches/controls.spice
.include benches/receiver.spice
.include benches/levels.spice
.option method=gear reltol=1e-4

* settled dark at code 16, then 10 uA
.param trim=16 zcode=0 test=0
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlight light 0 pwl(0 0 20u 0 20.05u 10u)
xb in out atb vdd 0 vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj receiver_bench diffusion=0
xctl t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd 0 held_lines

* threshold sense: a device of the pair's size at 100 nA x W/L, its source held at the pair's
* level and its bulk at vss, because a device's own vth misses the body effect at vx
.param pair_w=6.32u pair_l=15.8u
.subckt vt_sense gate s vdd vss params: w=1u l=1u
isense vdd gate {100n * w / l}
xm gate gate s vss sg13_hv_nmos w={w} l={l} ng=1 as={w * 0.34u} ad={w * 0.34u} ps={2 * (w + 0.34u)} pd={2 * (w + 0.34u)}
.ends
etia s_tia 0 in 0 1
xstia g_tia s_tia vdd 0 vt_sense w={pair_w} l={pair_l}
epd_in s_pd_in 0 xb.xdut.xpd.n 0 1
xspd_in g_pd_in s_pd_in vdd 0 vt_sense w={pair_w} l={pair_l}
epd_fb s_pd_fb 0 xb.xdut.xpd.p 0 1
xspd_fb g_pd_fb s_pd_fb vdd 0 vt_sense w={pair_w} l={pair_l}
ereplica s_replica 0 xb.xdut.xtune.rp 0 1
xsreplica g_replica s_replica vdd 0 vt_sense w={pair_w} l={pair_l}
.ic v(g_tia)=2.3 v(g_pd_in)=2.3 v(g_pd_fb)=2.3 v(g_replica)=2.3

.control
save v(in) v(out) v(xb.xdut.vo1) v(xb.xdut.vx) v(xb.xdut.va) v(xb.xdut.vb) v(xb.xdut.xpd.n) v(xb.xdut.xpd.p)
save v(xb.xdut.xtune.rp) v(g_tia) v(g_pd_in) v(g_pd_fb) v(g_replica)
tran 10n 30u 0 100n
meas tran va_v avg v(xb.xdut.va) from=29.5u to=30u
meas tran vb_v avg v(xb.xdut.vb) from=29.5u to=30u
meas tran vx_v avg v(in) from=29.5u to=30u
meas tran vx_copy_v avg v(xb.xdut.vx) from=29.5u to=30u
meas tran vo1_v avg v(xb.xdut.vo1) from=29.5u to=30u
meas tran out_v avg v(out) from=29.5u to=30u
meas tran pd_n_v avg v(xb.xdut.xpd.n) from=29.5u to=30u
meas tran pd_p_v avg v(xb.xdut.xpd.p) from=29.5u to=30u
meas tran rep_p_v avg v(xb.xdut.xtune.rp) from=29.5u to=30u
meas tran gate_tia avg v(g_tia) from=29.5u to=30u
meas tran gate_pd_in avg v(g_pd_in) from=29.5u to=30u
meas tran gate_pd_fb avg v(g_pd_fb) from=29.5u to=30u
meas tran gate_replica avg v(g_replica) from=29.5u to=30u
let vt_tia = gate_tia - vx_v
let vt_pd_in = gate_pd_in - pd_n_v
let vt_pd_fb = gate_pd_fb - pd_p_v
let vt_replica = gate_replica - rep_p_v

* mb overdrive of each pair at the terminal where it meets an otra input, ma of the first
let tia_mv = 1e3 * (vb_v - vx_v - vt_tia)
let pd_in_mv = 1e3 * (vb_v - pd_n_v - vt_pd_in)
let pd_fb_mv = 1e3 * (vb_v - pd_p_v - vt_pd_fb)
let replica_mv = 1e3 * (vb_v - rep_p_v - vt_replica)
let ma_tia_mv = 1e3 * (va_v - vx_v - vt_tia)
let ga_over_g = (va_v - vx_v - vt_tia) / (va_v - vb_v)
echo "va_v = $&va_v"
echo "vb_v = $&vb_v"
echo "vx_v = $&vx_v"
echo "vx_copy_v = $&vx_copy_v"
echo "vo1_v = $&vo1_v"
echo "out_v = $&out_v"
echo "vt_tia_v = $&vt_tia"
echo "tia_mv = $&tia_mv"
echo "pd_in_mv = $&pd_in_mv"
echo "pd_fb_mv = $&pd_fb_mv"
echo "replica_mv = $&replica_mv"
echo "ma_tia_mv = $&ma_tia_mv"
echo "ga_over_g = $&ga_over_g"
shell exec sh $ROOT/benches/cputime.sh
.endc
.end
