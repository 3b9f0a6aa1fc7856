visoran noise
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

.control
op
noise v(out) v.xb.xpd.vac dec 20 10k 5meg
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
echo "in_rms_na = $&in_rms_na"
echo "out_rms_uv = $&out_rms_uv"
.endc
.end
