tune_block: tuning loop and bias from a 2 us supply ramp, and the loop gains of the vb, replica and va loops
.param trim=16 iph=0 vx_len=262 ramp=1
.param vinj_tune=0 iinj_tune=0 vinj_rep=0 iinj_rep=0 vinj_va=0 iinj_va=0
.option method=gear reltol=1e-4

.include cells/otra.spice
.include cells/mos_pair.spice
.include cells/trim_ref.spice
.include cells/tune_ota.spice
.include cells/va_ref.spice
.include cells/bias.spice

* supply, constant for the ac runs
vdd vdd 0 dc {vdd} pwl(0 {vdd * (1 - ramp)} 2u {vdd})

* iref input as in test_inj, with the pin's capacitance
iiref 0 iref 10u
rshunt iref 0 100meg
ciref iref 0 1p
xci iref vcn xi 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmi xi iref 0 0 sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
icn 0 vcn 2.5u
xcr vcn vcn ys 0 sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsh ys ys 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* trim code
e0 t0 0 vdd 0 {floor(trim / 1) - 2 * floor(trim / 2)}
e1 t1 0 vdd 0 {floor(trim / 2) - 2 * floor(trim / 4)}
e2 t2 0 vdd 0 {floor(trim / 4) - 2 * floor(trim / 8)}
e3 t3 0 vdd 0 {floor(trim / 8) - 2 * floor(trim / 16)}
e4 t4 0 vdd 0 {floor(trim / 16) - 2 * floor(trim / 32)}
e0b t0b 0 vdd t0 1
e1b t1b 0 vdd t1 1
e2b t2b 0 vdd t2 1
e3b t3b 0 vdd t3 1
e4b t4b 0 vdd t4 1

* the loop, opened for the loop gains, and the bias with an ammeter in its supply
vsup_bias vdd sup_bias 0
xbias iref vcn vx ib1 ib2 ib3 ib4 ib5 ib6 sup_bias 0 bias
xtl va vb vx ib3 ib4 ib5 ib6 t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b vdd 0 tune_loop_open
vib1 vdd ib1 0
vib2 vdd ib2 0

* vx_len above 262 stands for a longer vx resistor in bias: the extra current lifts vx by
* the same fraction, and the pmos mirror in bias keeps its 10 ua
ivx 0 vx {10u * (vx_len / 262 - 1)}

* wire loads as in visoran
cw_va va 0 60f
cw_vb vb 0 60f
cw_vx vx 0 20f

* r_kohm is read on a copy of the pair with its own va and vb, x forced to the replica
* output and both ends to the replica p input, as (v(p) - v(out)) over the difference current
xcopy cx cya cyb va vb 0 mos_pair
ecx cx 0 xtl.rout 0 1
vcya cya ep 0
vcyb cyb ep 0
eep ep 0 xtl.rp 0 1

* the other two slave pairs, x at the output level that iph gives through 100 kohm
xslave1 sx sy sy va vb 0 mos_pair
xslave2 sx sy sy va vb 0 mos_pair
esy sy 0 xtl.rp 0 1
esx sx_ref 0 xtl.rp 0 1
vsx sx_ref sx {iph * 1e5}

* threshold sense at the replica's p input and at vx, as in the ovd deck
.subckt vt_sense gate vx vdd vss params: w=1u l=1u
evx s vss vx vss 1
isense vdd gate {100n * w / l}
xm gate gate s vss sg13_hv_nmos w={w} l={l} ng=1 as={w * 0.34u} ad={w * 0.34u} ps={2 * (w + 0.34u)} pd={2 * (w + 0.34u)}
.ends
xs_rep g_rep xtl.rp vdd 0 vt_sense w=10u l=40u
xs_vx g_vx vx vdd 0 vt_sense w=10u l=40u

* tune_loop as in cells/tune_loop.spice, with the vb loop broken at the xotab output and the
* replica loop at the pair's x as benches/loop.py breaks them, the va loop at the xotaa output,
* and the supplies through ammeters
.subckt tune_loop_open va vb vx ibrep ibota1 ibota2 ibva t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b vdd vss
xrep rp rn rout ibrep vdd vss otra
xpair brk_rep rn rp va vb vss mos_pair
xcrp rp vss cap_cmim w=26u l=26u
xtrim rp tap t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b vdd vss trim_ref
xotab rout tap brk_tune ibota1 sup_otab vss tune_ota
xhold vb vss cap_cmim w=85u l=85u
xotaa vx vs brk_va ibota2 sup_otaa vss tune_ota
xvaref vx va vs ibva sup_varef vss va_ref
xholda va vss cap_cmim w=80u l=80u
xcb h ibota1 vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcn h h vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs g h vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcd g g va va sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcl vss g vb vb sg13_hv_pmos w=80u l=2u ng=4 as=10.2p ad=13.6p ps=61.4u pd=81.4u
vbrk_tune vb brk_tune dc 0 ac {vinj_tune}
ibrk_tune 0 vb dc 0 ac {iinj_tune}
vbrk_rep brk_rep rout dc 0 ac {vinj_rep}
ibrk_rep 0 brk_rep dc 0 ac {iinj_rep}
vbrk_va va brk_va dc 0 ac {vinj_va}
ibrk_va 0 va dc 0 ac {iinj_va}
vsup_otab vdd sup_otab 0
vsup_otaa vdd sup_otaa 0
vsup_varef vdd sup_varef 0
.ends tune_loop_open


.control
set num_threads=1

* loop gains, one ac run for each injection, at a constant supply
* gmin and source stepping find no operating point for the loop, so a 20 us pseudo-transient
* from the supply step gives it
alterparam ramp=0
optran 1 1 1 20n 20u 0
alterparam vinj_tune=1
reset
ac dec 20 1k 1g
alterparam vinj_tune=0
alterparam iinj_tune=1
reset
ac dec 20 1k 1g
alterparam iinj_tune=0
alterparam vinj_rep=1
reset
ac dec 20 1k 1g
alterparam vinj_rep=0
alterparam iinj_rep=1
reset
ac dec 20 1k 1g
alterparam iinj_rep=0
alterparam vinj_va=1
reset
ac dec 20 1k 1g
alterparam vinj_va=0
alterparam iinj_va=1
reset
ac dec 20 1k 1g
alterparam iinj_va=0
alterparam ramp=1
reset

* vb loop
setplot ac2
let v1 = ac1.v(vb)
let i1 = ac1.i(v.xtl.vbrk_tune)
let v2 = ac2.v(vb)
let i2 = ac2.i(v.xtl.vbrk_tune)
let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let gain_mag = mag(loop_gain)
let gain_ph = cph(loop_gain) * 180 / pi
meas ac f_tune when gain_mag=1 fall=1
meas ac ph_tune find gain_ph at=f_tune
let fu_tune_mhz = f_tune / 1e6
let pm_tune_deg = 180 + (ph_tune + 270) - 360 * floor((ph_tune + 270) / 360) - 270
let dc_tune_db = db(gain_mag[0])
echo "fu_tune_mhz = $&fu_tune_mhz"
echo "pm_tune_deg = $&pm_tune_deg"
echo "dc_tune_db = $&dc_tune_db"

* replica loop
setplot ac4
let v1 = ac3.v(xtl.brk_rep)
let i1 = ac3.i(v.xtl.vbrk_rep)
let v2 = ac4.v(xtl.brk_rep)
let i2 = ac4.i(v.xtl.vbrk_rep)
let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let gain_mag = mag(loop_gain)
let gain_ph = cph(loop_gain) * 180 / pi
meas ac f_rep when gain_mag=1 fall=1
meas ac ph_rep find gain_ph at=f_rep
let fu_rep_mhz = f_rep / 1e6
let pm_rep_deg = 180 + (ph_rep + 270) - 360 * floor((ph_rep + 270) / 360) - 270
echo "fu_rep_mhz = $&fu_rep_mhz"
echo "pm_rep_deg = $&pm_rep_deg"

* va loop
setplot ac6
let v1 = ac5.v(va)
let i1 = ac5.i(v.xtl.vbrk_va)
let v2 = ac6.v(va)
let i2 = ac6.i(v.xtl.vbrk_va)
let loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let gain_mag = mag(loop_gain)
let gain_ph = cph(loop_gain) * 180 / pi
* with va at its clamp the ota output is at its limit and the va loop has no crossover
let fu_va_mhz = 0
let pm_va_deg = 180
if vecmax(gain_mag) gt 1
  meas ac f_va when gain_mag=1 fall=1
  meas ac ph_va find gain_ph at=f_va
  let fu_va_mhz = f_va / 1e6
  let pm_va_deg = 180 + (ph_va + 270) - 360 * floor((ph_va + 270) / 360) - 270
end
echo "fu_va_mhz = $&fu_va_mhz"
echo "pm_va_deg = $&pm_va_deg"

* start-up from the supply ramp
save v(vdd) v(va) v(vb) v(vx) v(xtl.rout) v(xtl.tap) v(xtl.rp) v(g_rep) v(g_vx) i(vcya) i(vcyb)
+ v(xtl.xvaref.c) i(v.xtl.vsup_otab) i(v.xtl.vsup_otaa) i(v.xtl.vsup_varef) i(vsup_bias)
tran 20n 40u
let last = length(time) - 1
let vb_end = v(vb)[last]
let rep_out_v = v(xtl.rout)[last]
let tap_v = v(xtl.tap)[last]
let rep_ok = abs(rep_out_v - tap_v) lt 5e-3

* a run that ends with the replica off its tap has not settled, whatever vb does
let out_band = abs(v(vb) - vb_end) gt 0.01 * vb_end
let vb_settle_us = vecmax(out_band * time) * 1e6 + 1e3 * (1 - rep_ok)

* vb against va, and va against its limit, once the supply passes 1 v
let powered = v(vdd) gt 1
let vb_over_va_mv = 1e3 * vecmax((v(vb) - v(va)) * powered - 10 * (1 - powered))
let va_peak_head_mv = 1e3 * vecmin(v(vdd) - v(va) + 10 * (1 - powered))

* levels and overdrives at the end
let va_v = v(va)[last]
let vb_v = vb_end
let vx_v = v(vx)[last]
let va_head_mv = 1e3 * (v(vdd)[last] - va_v)
let knee_head_mv = 1e3 * (v(vdd)[last] - v(xtl.xvaref.c)[last])
let p_v = v(xtl.rp)[last]
let idiff = i(vcyb)[last] - i(vcya)[last]
let r_kohm = (p_v - rep_out_v) / idiff / 1e3
let ovd_mb_mv = 1e3 * (vb_v - v(g_rep)[last])
let ovd_ma_mv = 1e3 * (va_v - v(g_rep)[last])
let va_ovd_vx_mv = 1e3 * (va_v - v(g_vx)[last])
let vab_mv = 1e3 * (va_v - vb_v)

* supply currents, bias and va_ref together
let idd_otab_ua = 1e6 * i(v.xtl.vsup_otab)[last]
let idd_otaa_ua = 1e6 * i(v.xtl.vsup_otaa)[last]
let idd_ref_ua = 1e6 * (i(v.xtl.vsup_varef)[last] + i(vsup_bias)[last])

echo "va_v = $&va_v"
echo "vb_v = $&vb_v"
echo "vx_v = $&vx_v"
echo "vab_mv = $&vab_mv"
echo "va_head_mv = $&va_head_mv"
echo "va_peak_head_mv = $&va_peak_head_mv"
echo "knee_head_mv = $&knee_head_mv"
echo "va_ovd_vx_mv = $&va_ovd_vx_mv"
echo "ovd_ma_mv = $&ovd_ma_mv"
echo "ovd_mb_mv = $&ovd_mb_mv"
echo "rep_out_v = $&rep_out_v"
echo "tap_v = $&tap_v"
echo "rep_ok = $&rep_ok"
echo "r_kohm = $&r_kohm"
echo "vb_settle_us = $&vb_settle_us"
echo "vb_over_va_mv = $&vb_over_va_mv"
echo "idd_otab_ua = $&idd_otab_ua"
echo "idd_otaa_ua = $&idd_otaa_ua"
echo "idd_ref_ua = $&idd_ref_ua"
.endc
.end
