tune_loop_pm: phase margins of the vb loop and the replica loop
.param trim=16
.option method=gear reltol=1e-4

.include cells/otra.spice
.include cells/mos_pair.spice
.include cells/trim_ref.spice
.include cells/tune_ota.spice
.include cells/va_ref.spice
.include cells/bias.spice

vdd vdd 0 {vdd}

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
vib1 vdd ib1 0
vib2 vdd ib2 0

* tune_loop netlist with two breaks: vbrk into the vb ota input,
* vrbrk between the replica output and its pair
xrep rp rn rout ib3 vdd 0 otra
xpair routx rn rp va vb 0 mos_pair
xtrim rp tap t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b vdd 0 trim_ref
xotab routb tap vb ib4 vdd 0 tune_ota
xhold vb 0 cap_cmim w=80u l=80u
xotaa vx vs va ib5 vdd 0 tune_ota
xholda va 0 cap_cmim w=80u l=80u
xvaref vx va vs ib6 vdd 0 va_ref
xcs g vx 0 0 sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcd g g va va sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcl 0 g vb vb sg13_hv_pmos w=80u l=2u ng=4 as=10.2p ad=13.6p ps=61.4u pd=81.4u

* slave pair gates on va and vb
xslave1 sx sya syb va vb 0 mos_pair
xslave2 sx sya syb va vb 0 mos_pair
xslave3 sx sya syb va vb 0 mos_pair
vsx sx 0 1.0
vsy sya syb 0
vsyb syb 0 1.3

* tian probes, first the voltage then the current injection
vbrk routb rout dc 0 ac 0
ibrk 0 routb dc 0 ac 0
vrbrk routx rout dc 0 ac 0
irbrk 0 routx dc 0 ac 0

.control
set num_threads=1
* a failed measure keeps the preset, which reads as zero margin
let ph_tune = -180
let ugf_tune_hz = 0
let ph_rep = -180
let ugf_rep_hz = 0
op

* vb loop
alter vbrk acmag=1
ac dec 20 100 100meg
let vt1 = v(routb)
let it1 = i(vbrk)
alter vbrk acmag=0
alter ibrk acmag=1
ac dec 20 100 100meg
let loop = -1 / (1 - 1 / (2 * (ac1.it1 * v(routb) - ac1.vt1 * i(vbrk)) + ac1.vt1 + i(vbrk)))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_tune_hz when loop_db=0 fall=1
meas ac ph_tune find loop_deg when loop_db=0 fall=1
let pm_tune_deg = 180 + ph_tune - 360 * (ph_tune gt 0)
let ugf_tune_mhz = ugf_tune_hz / 1e6
echo "ugf_tune_mhz = $&ugf_tune_mhz"
echo "pm_tune_deg = $&pm_tune_deg"
alter ibrk acmag=0

* replica loop
alter vrbrk acmag=1
ac dec 20 1k 1g
let vr1 = v(routx)
let ir1 = i(vrbrk)
alter vrbrk acmag=0
alter irbrk acmag=1
ac dec 20 1k 1g
let loop = -1 / (1 - 1 / (2 * (ac3.ir1 * v(routx) - ac3.vr1 * i(vrbrk)) + ac3.vr1 + i(vrbrk)))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_rep_hz when loop_db=0 fall=1
meas ac ph_rep find loop_deg when loop_db=0 fall=1
let pm_replica_deg = 180 + ph_rep - 360 * (ph_rep gt 0)
let ugf_replica_mhz = ugf_rep_hz / 1e6
echo "ugf_replica_mhz = $&ugf_replica_mhz"
echo "pm_replica_deg = $&pm_replica_deg"
.endc
.end
