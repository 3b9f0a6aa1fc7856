visoran thd
.include cells/tia.spice
.include cells/pd_stage.spice
.include cells/tune_loop.spice
.include cells/visoran.spice
.include benches/photodiode.spice
.include benches/controls.spice
.include benches/receiver.spice
.include benches/levels.spice
.option method=gear reltol=1e-4

* 5 uA of light settled at code 16, then 5 uA peak at 100 kHz from 20 us; the record
* starts two periods later and runs one print step past its last whole period
.param trim=16 zcode=0 test=0
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlight light 0 sin(5u 5u 100k 20u)
xb in out atb vdd 0 vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj receiver_bench diffusion=0.3
xctl t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd 0 held_lines

.control
save v(out)
tran 20n 80.02u 40u 20n
meas tran out_max max v(out)
meas tran out_min min v(out)
let out_peak_v = (out_max - out_min) / 2
echo "out_peak_v = $&out_peak_v"
set wr_singlescale
set wr_vecnames
wrdata thd_out.txt v(out)
shell exec sh $ROOT/benches/cputime.sh
.endc
.end
