visoran ac
.include cells/tia.spice
.include cells/pd_stage.spice
.include cells/tune_loop.spice
.include cells/visoran.spice
.include benches/photodiode.spice
.include benches/controls.spice
.include benches/receiver.spice
.option method=gear reltol=1e-4

.param trim=16 zcode=0 test=0 iph=0
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlight light 0 {iph}
xctl t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd 0 static_controls trim={trim} zcode={zcode} test={test}
xb in out atb vdd 0 vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj receiver_bench test={test} diffusion=0 acmag=1

* the bench photodiode alone at diffusion 0.3, into a short
vlight_ref light_ref 0 0
xpd_ref pd_ref 0 light_ref photodiode diffusion=0.3 acmag=1
vpd_ref pd_ref 0 0

.control
save v(out) i(vpd_ref)
op
ac dec 40 10k 1g
let zt = mag(v(out))
let zt_lf_kohm = zt[0] / 1e3
let zt_rel = zt / zt[0]
meas ac bw_hz when zt_rel=0.70710678 fall=1
let bw_mhz = bw_hz / 1e6
let peak = vecmax(zt_rel)
let peaking_db = 20 * log10(peak)
let pd_rel = mag(i(vpd_ref)) / mag(i(vpd_ref)[0])
meas ac pd_hz when pd_rel=0.70710678 fall=1
let pd_f3db_mhz = pd_hz / 1e6
echo "zt_lf_kohm = $&zt_lf_kohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "pd_f3db_mhz = $&pd_f3db_mhz"
.endc
.end
