* ctrl_block: rx_ctrl in d_cosim, eleven lshv, vddd_mon, test_inj and bias

.include cells/lshv.spice
.include cells/vddd_mon.spice
.include cells/test_inj.spice
.include cells/bias.spice
.include benches/controls.spice

.option method=gear reltol=1e-4

* supplies, vddd held at 0 until 400 ns
vdd vdd 0 {vdd}
vddd vddd 0 pwl(0 0 400n 0 500n {vddd})

* pin sources, each the input of a kit inverter, so the pin is the inverse
* rst_n falls at 700 ns because icarus misses a reset that is low from time 0
vrst rst_src 0 pwl(0 0 700n 0 702n {vddd} 800n {vddd} 802n 0)
vclk clk_src 0 pulse({vddd} 0 650n 2n 2n 48n 100n)
vtest test_src 0 pwl(0 {vddd} 1400n {vddd} 1402n 0)
vt4 t4_src 0 pwl(0 {vddd} 1000n {vddd} 1002n 0)
vt3 t3_src 0 {vddd}
vt2 t2_src 0 pwl(0 {vddd} 1000n {vddd} 1002n 0)
vt1 t1_src 0 {vddd}
vt0 t0_src 0 pwl(0 {vddd} 1000n {vddd} 1002n 0)
vz2 z2_src 0 pwl(0 {vddd} 1000n {vddd} 1002n 0 1400n 0 1402n {vddd})
vz1 z1_src 0 pwl(0 {vddd} 1400n {vddd} 1402n 0)
vz0 z0_src 0 pwl(0 {vddd} 1000n {vddd} 1002n 0 1400n 0 1402n {vddd} 2100n {vddd} 2102n 0 2800n 0 2802n {vddd})

xirst rst_n rst_src vddd 0 sg13g2_inv_1
xiclk clk clk_src vddd 0 sg13g2_inv_1
xitest test test_src vddd 0 sg13g2_inv_1
xit4 trim_pin4 t4_src vddd 0 sg13g2_inv_1
xit3 trim_pin3 t3_src vddd 0 sg13g2_inv_1
xit2 trim_pin2 t2_src vddd 0 sg13g2_inv_1
xit1 trim_pin1 t1_src vddd 0 sg13g2_inv_1
xit0 trim_pin0 t0_src vddd 0 sg13g2_inv_1
xiz2 zsel2 z2_src vddd 0 sg13g2_inv_1
xiz1 zsel1 z1_src vddd 0 sg13g2_inv_1
xiz0 zsel0 z0_src vddd 0 sg13g2_inv_1

* rx_ctrl behind its bridges and output buffers; trim4 goes through one more inverter,
* as in the macro, so that hold leaves it high
.model rx_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rx_ctrl.vvp"]
xrtl test trim_pin4 trim_pin3 trim_pin2 trim_pin1 trim_pin0 zsel2 zsel1 zsel0 clk rst_n
+ l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 l_zon l_z0 l_z1 l_z2 l_tap l_inj vddd 0 controller
xinv4 l_trim4b l_trim4 vddd 0 sg13g2_inv_1

* level shifters, trim4 with y and yb swapped so that hold leaves it high
xmon vddd hold vdd 0 vddd_mon
xls4 l_trim4b t4b t4 hold vddd vdd 0 lshv
xls3 l_trim3 t3 t3b hold vddd vdd 0 lshv
xls2 l_trim2 t2 t2b hold vddd vdd 0 lshv
xls1 l_trim1 t1 t1b hold vddd vdd 0 lshv
xls0 l_trim0 t0 t0b hold vddd vdd 0 lshv
xlszon l_zon zon zonb hold vddd vdd 0 lshv
xlsz2 l_z2 z2 z2b hold vddd vdd 0 lshv
xlsz1 l_z1 z1 z1b hold vddd vdd 0 lshv
xlsz0 l_z0 z0 z0b hold vddd vdd 0 lshv
xlstap l_tap ten tenb hold vddd vdd 0 lshv
xlsinj l_inj ien ienb hold vddd vdd 0 lshv

* switch gate loads
c4 t4 0 50f
c3 t3 0 50f
c2 t2 0 50f
c1 t1 0 50f
c0 t0 0 50f
czon zon 0 50f
cz2 z2 0 50f
cz1 z1 0 50f
cz0 z0 0 50f

* test_inj, iref from a 10 uA source with 100 Mohm, in and out held by sources
* the shunt opens to 1 Gohm at 2700 ns, in visits 1.37 and 1.55 V, out both ends of its range
iref 0 iref 10u
rref iref 0 1g
rsplit iref split 111.1meg
sshunt split 0 shunt_on 0 shunt_switch
vshunt shunt_on 0 pwl(0 1 2700n 1 2710n 0)
.model shunt_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
vin in 0 pwl(0 1.40 1700n 1.40 1710n 1.37 1850n 1.37 1860n 1.55 2800n 1.55 2810n 1.40)
vout out 0 pwl(0 0.85 2100n 0.85 2110n 0.15 2350n 0.15 2360n 1.50 2600n 1.50 2610n 0.85)
vatb atb 0 pwl(0 0.80 2100n 0.80 2110n 0.10 2350n 0.10 2360n 1.45 2600n 1.45 2610n 0.80)
xinj iref in out atb ien ienb ten tenb vgn vcn vdd 0 test_inj

* bias block on the same vgn and vcn, its sinks held about one vsg below vdd
xbias vgn vcn vx ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias
vib1 ib1 0 {vdd - 1}
vib2 ib2 0 {vdd - 1}
vib3 ib3 0 {vdd - 1}
vib4 ib4 0 {vdd - 1}
vib5 ib5 0 {vdd - 1}
vib6 ib6 0 {vdd - 1}

* a second clamp held at the 1.1 V pin limit, for its leakage
vleak leak 0 1.1
xleak leak vcn vdd 0 test_inj_clamp

.control
set num_threads=1
save vdd vddd clk iref vgn vcn in hold t4 t3 t2 t1 t0 zon z2 z1 z0 ten ien vin#branch vatb#branch vleak#branch vx vib1#branch vib6#branch
tran 1n 5000n

* vddd at 0
meas tran hold_v find v(hold) at=300n
meas tran hold_t4 find v(t4) at=300n
meas tran hold_tap find v(ten) at=300n
meas tran hold_inj find v(ien) at=300n
meas tran hold_in find i(vin) at=300n
meas tran hold_atb find i(vatb) at=300n

* after reset
meas tran rst_t4 find v(t4) at=790n
meas tran rst_t3 find v(t3) at=790n
meas tran rst_t2 find v(t2) at=790n
meas tran rst_t1 find v(t1) at=790n
meas tran rst_t0 find v(t0) at=790n

* trim 21, zsel 5, normal mode
meas tran w_t4 find v(t4) at=1300n
meas tran w_t3 find v(t3) at=1300n
meas tran w_t2 find v(t2) at=1300n
meas tran w_t1 find v(t1) at=1300n
meas tran w_t0 find v(t0) at=1300n
meas tran w_zon find v(zon) at=1300n
meas tran w_z2 find v(z2) at=1300n
meas tran w_z1 find v(z1) at=1300n
meas tran w_z0 find v(z0) at=1300n
meas tran w_tap find v(ten) at=1300n
meas tran w_in find i(vin) at=1300n

* shifter delay from the clock edge that loads trim 21
meas tran vdd_v find v(vdd) at=300n
meas tran vddd_v find v(vddd) at=1000n
let half = vdd_v/2
let clk_half = vddd_v/2
meas tran dly_t4 trig v(clk) val=clk_half rise=5 targ v(t4) val=half td=1000n rise=1
meas tran dly_t0 trig v(clk) val=clk_half rise=5 targ v(t0) val=half td=1000n rise=1
meas tran dly_zon trig v(clk) val=clk_half rise=5 targ v(zon) val=half td=1000n rise=1

* test mode, zsel 2, injector on
meas tran m_zon find v(zon) at=2000n
meas tran m_tap find v(ten) at=2000n
meas tran m_inj find v(ien) at=2000n
meas tran m_in find i(vin) at=1700n
meas tran m_in_low find i(vin) at=1850n
meas tran m_in_high find i(vin) at=2000n
meas tran m_atb find i(vatb) at=2000n
meas tran iref_v find v(iref) at=1700n
meas tran vx_v find v(vx) at=1700n
meas tran ib1 find i(vib1) at=1700n
meas tran ib6 find i(vib6) at=1700n

* test mode, zsel 3, injector off
meas tran o_inj find v(ien) at=2600n
meas tran o_in find i(vin) at=2600n
meas tran m_atb_low find i(vatb) at=2340n
meas tran m_atb_high find i(vatb) at=2590n
meas tran o_vgn_on find v(vgn) at=2090n
meas tran o_vgn_off find v(vgn) at=2600n
meas tran o_vcn_on find v(vcn) at=2090n
meas tran o_vcn_off find v(vcn) at=2600n
meas tran o_vcn_min min v(vcn) from=2100n to=2600n
meas tran o_vcn_max max v(vcn) from=2100n to=2600n

* injector on again with the 1 Gohm shunt
meas tran g_in find i(vin) at=5000n
meas tran g_iref_v find v(iref) at=5000n
meas tran leak find i(vleak) at=5000n

let trim_reset = (rst_t4 gt half)*16 + (rst_t3 gt half)*8 + (rst_t2 gt half)*4 + (rst_t1 gt half)*2 + (rst_t0 gt half)
let trim_hold = (hold_t4 gt half)*16
let trim_code = (w_t4 gt half)*16 + (w_t3 gt half)*8 + (w_t2 gt half)*4 + (w_t1 gt half)*2 + (w_t0 gt half)
let zcode = (w_z2 gt half)*4 + (w_z1 gt half)*2 + (w_z0 gt half)
let hold_in_na = -1e9*hold_in
let hold_atb_na = 1e9*hold_atb
let inj_ua = -1e6*m_in
let inj_err_pct = 100*(-m_in/10u - 1)
let loss_pct = 100*iref_v/100meg/10u
let mirror_err_pct = 100*(-m_in/(10u - iref_v/100meg) - 1)
let inj_1g_ua = -1e6*g_in
let shunt_delta_pct = 100*(g_in/m_in - 1)
let vx_span_pct = 100*(m_in_high/m_in_low - 1)
let vgn_step_mv = 1e3*(o_vgn_off - o_vgn_on)
let vcn_step_mv = 1e3*(o_vcn_off - o_vcn_on)
let kick_up = o_vcn_max - o_vcn_on
let kick_down = o_vcn_on - o_vcn_min
let vcn_kick_mv = 500*(kick_up + kick_down + abs(kick_up - kick_down))
let clamp_leak_na = -1e9*leak
let ib1_ua = -1e6*ib1
let ib6_ua = -1e6*ib6
let inj_off_na = -1e9*o_in
let normal_in_na = -1e9*w_in
let tap_kohm = 0.05/m_atb/1e3
let tap_low_kohm = 0.05/m_atb_low/1e3
let tap_high_kohm = 0.05/m_atb_high/1e3
compose taps values $&tap_kohm $&tap_low_kohm $&tap_high_kohm
let tap_least_kohm = vecmin(taps)
let delay_ns = 1e9*dly_t0
let skew_ns = 1e9*(mag(dly_t4 - dly_t0) + mag(dly_zon - dly_t0))

echo "hold_v = $&hold_v"
echo "hold_tap_v = $&hold_tap"
echo "hold_inj_v = $&hold_inj"
echo "hold_trim_code = $&trim_hold"
echo "hold_in_na = $&hold_in_na"
echo "hold_atb_na = $&hold_atb_na"
echo "reset_code = $&trim_reset"
echo "trim_code = $&trim_code"
echo "zcode = $&zcode"
echo "zon_normal_v = $&w_zon"
echo "tap_normal_v = $&w_tap"
echo "normal_in_na = $&normal_in_na"
echo "zon_v = $&m_zon"
echo "tap_v = $&m_tap"
echo "inj_v = $&m_inj"
echo "iref_v = $&iref_v"
echo "inj_ua = $&inj_ua"
echo "inj_err_pct = $&inj_err_pct"
echo "loss_pct = $&loss_pct"
echo "mirror_err_pct = $&mirror_err_pct"
echo "inj_1g_ua = $&inj_1g_ua"
echo "iref_1g_v = $&g_iref_v"
echo "shunt_delta_pct = $&shunt_delta_pct"
echo "vx_span_pct = $&vx_span_pct"
echo "vgn_step_mv = $&vgn_step_mv"
echo "vcn_step_mv = $&vcn_step_mv"
echo "vcn_kick_mv = $&vcn_kick_mv"
echo "clamp_leak_na = $&clamp_leak_na"
echo "vx_v = $&vx_v"
echo "ib1_ua = $&ib1_ua"
echo "ib6_ua = $&ib6_ua"
echo "tap_kohm = $&tap_kohm"
echo "tap_low_kohm = $&tap_low_kohm"
echo "tap_high_kohm = $&tap_high_kohm"
echo "tap_least_kohm = $&tap_least_kohm"
echo "inj_off_v = $&o_inj"
echo "inj_off_na = $&inj_off_na"
echo "delay_ns = $&delay_ns"
echo "skew_ns = $&skew_ns"
shell exec sh $ROOT/benches/cputime.sh
.endc

.end
