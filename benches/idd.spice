visoran idd
.include cells/tia.spice
.include cells/pd_stage.spice
.include cells/tune_loop.spice
.include cells/visoran.spice
.include benches/photodiode.spice
.include benches/controls.spice
.include benches/receiver.spice
.include benches/levels.spice
.option method=gear reltol=1e-4

* dark, code 16, zero and test off: the lines at rx_ctrl's reset state
.param trim=16 zcode=0 test=0 iph=0
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlight light 0 {iph}
xb in out atb vdd 0 vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj receiver_bench test={test} diffusion=0.3
xctl t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd 0 held_lines

* idle current from a transient, because a failed operating point would pass as one
.control
save i(vdd) v(out)
tran 10n 20u 0 100n
meas tran idd_a avg i(vdd) from=18u to=20u
let idd_ma = -idd_a * 1e3
echo "idd_ma = $&idd_ma"
shell exec sh $ROOT/benches/cputime.sh
.endc
.end
