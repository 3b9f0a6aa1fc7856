path block: tia and pd_stage at dc, closed-loop ac and loop margins

.param iph=0 zcode=0
.csparam iph_set={iph}
.param zon_v={vdd*min(zcode,1)} z0_v={vdd*(zcode-2*floor(zcode/2))}
.param z1_v={vdd*(floor(zcode/2)-2*floor(zcode/4))} z2_v={vdd*floor(zcode/4)}

.include cells/otra.spice
.include cells/mos_pair.spice
.include cells/zero_cap.spice
.include cells/tia.spice
.include cells/pd_stage.spice

.option method=gear reltol=1e-4

* supplies and pair gates
vdd vdd 0 {vdd}
vdd_loop vddl 0 {vdd}
vva vas 0 2.95
vvb vbs 0 2.65
rva vas va 10k
rvb vbs vb 10k
vva_loop vasl 0 2.95
vvb_loop vbsl 0 2.65
rva_loop vasl val 10k
rvb_loop vbsl vbl 10k

* zero code
vzon zon 0 {zon_v}
vz0 z0 0 {z0_v}
vz1 z1 0 {z1_v}
vz2 z2 0 {z2_v}
vzonb zonb 0 {vdd-zon_v}
vz0b z0b 0 {vdd-z0_v}
vz1b z1b 0 {vdd-z1_v}
vz2b z2b 0 {vdd-z2_v}

* signal path
ib1 ib1 0 10u
ib2 ib2 0 10u
cpd in 0 2p
rpd in 0 1g
ipd in 0 dc {iph} ac 1
xtia in vo1 va vb ib1 vdd 0 tia
xpd vo1 out va vb ib2 zon z0 z1 z2 zonb z0b z1b z2b vdd 0 pd_stage
cout out 0 0.5p
.nodeset v(in)=1.33 v(vo1)=1.33 v(out)=1.33 v(xtia.n)=1.33 v(xpd.p)=1.33 v(xpd.n)=1.33
.nodeset v(xtia.xamp.z)=0.7 v(xtia.xamp.d4)=0.75 v(xtia.xamp.ap)=2.49 v(xtia.xamp.an)=2.49 v(xtia.xamp.m)=0.7
.nodeset v(xpd.xamp.z)=0.7 v(xpd.xamp.d4)=0.75 v(xpd.xamp.ap)=2.49 v(xpd.xamp.an)=2.49 v(xpd.xamp.m)=0.7

* copies of the path opened at both otra outputs, one copy for each injection
.subckt path_probe zon z0 z1 z2 zonb z0b z1b z2b v1=0 i1=0 v2=0 i2=0
vdd vdd 0 {vdd}
vva vas 0 2.95
vvb vbs 0 2.65
rva vas va 10k
rvb vbs vb 10k
ib1 ib1 0 10u
ib2 ib2 0 10u
cpd in 0 2p
rpd in 0 1g
ipd in 0 dc {iph}
xamp1 in n1 o1 ib1 vdd 0 otra
vprobe1 vo1 o1 dc 0 ac {v1}
iprobe1 0 vo1 dc 0 ac {i1}
xfb1 vo1 n1 in va vb 0 mos_pair
xamp2 p2 n2 o2 ib2 vdd 0 otra
vprobe2 out o2 dc 0 ac {v2}
iprobe2 0 out dc 0 ac {i2}
xin2 vo1 p2 n2 va vb 0 mos_pair
xfb2 out n2 p2 va vb 0 mos_pair
xzero2 vo1 p2 zon z0 z1 z2 zonb z0b z1b z2b vdd 0 zero_cap
cout out 0 0.5p
.nodeset v(in)=1.33 v(vo1)=1.33 v(out)=1.33 v(n1)=1.33 v(p2)=1.33 v(n2)=1.33
.nodeset v(xamp1.z)=0.7 v(xamp1.d4)=0.75 v(xamp1.ap)=2.49 v(xamp1.an)=2.49 v(xamp1.m)=0.7
.nodeset v(xamp2.z)=0.7 v(xamp2.d4)=0.75 v(xamp2.ap)=2.49 v(xamp2.an)=2.49 v(xamp2.m)=0.7
.ends path_probe

xv1 zon z0 z1 z2 zonb z0b z1b z2b path_probe v1=1
xi1 zon z0 z1 z2 zonb z0b z1b z2b path_probe i1=1
xv2 zon z0 z1 z2 zonb z0b z1b z2b path_probe v2=1
xi2 zon z0 z1 z2 zonb z0b z1b z2b path_probe i2=1

.control
set num_threads=1
save v(in) v(vo1) v(out) i(vdd)
save v(xv1.o1) v(xv1.vo1) v(xv2.o2) v(xv2.out) i(v.xi1.vprobe1) i(v.xi2.vprobe2)

* dc levels
alter ipd dc=0
op
set vin_dark = $&v(in)
set out_dark = $&v(out)
set idd_dark = $&i(vdd)
alter ipd dc=10u
op
echo "vx_v = $vin_dark"
echo "vo1_v = $&v(vo1)"
echo "out_v = $&v(out)"
let zt = ($out_dark - v(out))/10u/1e3
echo "zt_kohm = $&zt"
let shift = ($vin_dark - v(in))*1e3
echo "vin_shift_mv = $&shift"
let idd = -$idd_dark*1e6
echo "idd_ua = $&idd"

* closed loop and both loops
alter ipd dc=$&iph_set
ac dec 20 1e4 1e9
let zdb = db(v(out))
meas ac zdc find zdb at=1e4
let z3 = zdc - 3
meas ac f3 when zdb=z3
let bw = f3/1e6
echo "bw_mhz = $&bw"

* middlebrook double injection at each otra output
let tv1 = -v(xv1.o1)/v(xv1.vo1)
let ti1 = i(v.xi1.vprobe1)/(1 - i(v.xi1.vprobe1))
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac fc1 when t1db=0
meas ac ph1 find t1ph at=fc1
let pm1 = 180 + ph1
let fc1m = fc1/1e6
echo "fc_tia_mhz = $&fc1m"
echo "pm_tia_deg = $&pm1"
meas ac t1dc find t1db at=1e4
echo "t0_tia_db = $&t1dc"

let tv2 = -v(xv2.o2)/v(xv2.out)
let ti2 = i(v.xi2.vprobe2)/(1 - i(v.xi2.vprobe2))
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac fc2 when t2db=0
meas ac ph2 find t2ph at=fc2
let pm2 = 180 + ph2
let fc2m = fc2/1e6
echo "fc_pd_mhz = $&fc2m"
echo "pm_pd_deg = $&pm2"
meas ac t2dc find t2db at=1e4
echo "t0_pd_db = $&t2dc"
.endc
.end
