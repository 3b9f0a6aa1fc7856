tune_block: tuning loop and bias from a 2 us supply ramp
.param trim=16
.option method=gear reltol=1e-4

.include cells/otra.spice
.include cells/mos_pair.spice
.include cells/trim_ref.spice
.include cells/tune_ota.spice
.include cells/va_ref.spice
.include cells/tune_loop.spice
.include cells/bias.spice

* supply
vdd vdd 0 pwl(0 0 2u {vdd})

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

xbias iref vcn vx ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias
xtl va vb vx ib3 ib4 ib5 ib6 t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b vdd 0 tune_loop

* otra1 and otra2 sinks
vib1 vdd ib1 0
vib2 vdd ib2 0

* r_kohm is read on a copy of the pair with its own va and vb, x forced to the replica
* output and both ends to the replica p input, as (v(p) - v(out)) over the difference current
xcopy cx cya cyb va vb 0 mos_pair
ecx cx 0 xtl.rout 0 1
vcya cya ep 0
vcyb cyb ep 0
eep ep 0 xtl.rp 0 1

* the other two slave pairs, with the copy four mb gates on vb
xslave1 sx sy sy va vb 0 mos_pair
xslave2 sx sy sy va vb 0 mos_pair
vsx sx 0 1.0
vsy sy 0 1.3

.control
set num_threads=1
save v(va) v(vb) v(vx) v(xtl.rout) v(xtl.tap) v(xtl.rp) i(vcya) i(vcyb)
tran 20n 40u

let vb_end = v(vb)[length(v(vb)) - 1]
let out_band = abs(v(vb) - vb_end) gt 0.01 * vb_end
let vb_settle_us = vecmax(out_band * time) * 1e6
let va_v = v(va)[length(time) - 1]
let vb_v = vb_end
let vx_v = v(vx)[length(time) - 1]
let rep_out_v = v(xtl.rout)[length(time) - 1]
let tap_v = v(xtl.tap)[length(time) - 1]
let p_v = v(xtl.rp)[length(time) - 1]
let idiff = i(vcyb)[length(time) - 1] - i(vcya)[length(time) - 1]
let r_kohm = (p_v - rep_out_v) / idiff / 1e3
let rep_ok = abs(rep_out_v - tap_v) lt 5e-3

echo "va_v = $&va_v"
echo "vb_v = $&vb_v"
echo "vx_v = $&vx_v"
echo "rep_out_v = $&rep_out_v"
echo "tap_v = $&tap_v"
echo "vb_settle_us = $&vb_settle_us"
echo "rep_ok = $&rep_ok"
echo "r_kohm = $&r_kohm"
.endc
.end
