visoran zero step
.include cells/tia.spice
.include cells/pd_stage.spice
.include cells/tune_loop.spice
.include cells/visoran.spice
.include benches/photodiode.spice
.include benches/controls.spice
.include benches/receiver.spice
.include benches/levels.spice
.option method=gear reltol=1e-4

* settled dark at code 16 and zero code 0, then zero code 7 as one rx_ctrl edge sets it
.param trim=16 zcode=0 test=0
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlight light 0 0
xb in out atb vdd 0 vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj receiver_bench diffusion=0.3
xctl t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd 0 stepped_lines at=20u a_zon=1 a_z0=1 a_z1=1 a_z2=1

.control
save v(out)
tran 10n 24u 0 100n
meas tran out_before avg v(out) from=19u to=20u
meas tran out_high max v(out) from=20u to=24u
meas tran out_low min v(out) from=20u to=24u
let rise_mv = (out_high - out_before) * 1e3
let fall_mv = (out_before - out_low) * 1e3
let step_mv = max(rise_mv, fall_mv)
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "step_mv = $&step_mv"
shell exec sh $ROOT/benches/cputime.sh
.endc
.end
