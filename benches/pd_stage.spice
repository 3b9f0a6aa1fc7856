visoran pd stage at zero code 4
.include cells/pd_stage.spice
.option method=gear reltol=1e-4

* bench gates and bias in place of the tuning loop and the bias block; vb is set below so that
* the third pair reads 100 kohm, as the tuning loop holds it
vdd vdd 0 {vdd}
vva va 0 {min(2.95, vdd - 0.05)}
vvb vb 0 {min(2.95, vdd - 0.05) - 0.3}
iib ib 0 10u

* vo1 from 100 ohm with the first stage's feedback pair end, 0.4 v below the inputs
vsrc src 0 dc 1.0 ac 1
rsrc src vo1 100
cvo1 vo1 0 1p

* zero code 4
vzon zon 0 {vdd}
vz0 z0 0 0
vz1 z1 0 0
vz2 z2 0 {vdd}
vzonb zonb 0 0
vz0b z0b 0 {vdd}
vz1b z1b 0 {vdd}
vz2b z2b 0 0

xstage vo1 out va vb ib zon z0 z1 z2 zonb z0b z1b z2b vdd 0 pd_stage
cout out 0 0.5p

* pair conductance from a third pair with its ends held 0.4 v apart
vsx sx 0 1.0
vsa sa 0 1.4
vsb sb 0 1.4
xsense sx sa sb va vb 0 mos_pair

.control
save v(out) v(vo1) v(va) v(vb) v(xstage.p) i(vsa) i(vsb)

* the pair's conductance is linear in va - vb, so three steps reach 10 us
repeat 3
  op
  let gap = (v(va) - v(vb)) * 1e-5 * 0.4 / abs(i(vsa) - i(vsb))
  let vb_next = v(va) - gap
  alter vvb dc = $&vb_next
end
op
let r_kohm = 0.4 / abs(i(vsa) - i(vsb)) / 1e3
let fz_nominal = 1 / (2 * pi * 5 * 0.667e-12 * r_kohm * 1e3)
let vx_v = v(xstage.p)
let out_v = v(out)
ac dec 40 10k 20meg
let gain = mag(v(out) / v(vo1))
let gain_lf = gain[0]
meas ac fz_hz when gain=1.41421356 rise=1
let fz_khz = fz_hz / 1e3
let fz_nominal_khz = op4.fz_nominal / 1e3
let fz_err_pct = 100 * (fz_hz / op4.fz_nominal - 1)
let r_kohm = op4.r_kohm
let vx_v = op4.vx_v
let out_v = op4.out_v
echo "r_kohm = $&r_kohm"
echo "vx_v = $&vx_v"
echo "out_v = $&out_v"
echo "gain_lf = $&gain_lf"
echo "fz_khz = $&fz_khz"
echo "fz_nominal_khz = $&fz_nominal_khz"
echo "fz_err_pct = $&fz_err_pct"
shell exec sh $ROOT/benches/cputime.sh
.endc
.end
