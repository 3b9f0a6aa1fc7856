visoran func
.include cells/tia.spice
.include cells/pd_stage.spice
.include cells/tune_loop.spice
.include cells/visoran.spice
.include benches/photodiode.spice
.include benches/receiver.spice
.option method=gear reltol=1e-4

* power-up, vdd first
vdd vdd 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 1u 0 2u {vddd})

* pins through kit inverters: trim 16, zero off, test off
* rst_n is pulsed once vddd is up, because icarus misses a reset that is low from time 0
* the clock runs only long enough to load the pins
vrst rst_src 0 pwl(0 0 2.2u 0 2.21u {vddd} 3u {vddd} 3.01u 0)
vclk clk_src 0 pulse({vddd} 0 3.5u 1n 1n 99n 200n 4)
vpin_hi pin_hi_src 0 0
vpin_lo pin_lo_src 0 {vddd}
xirst rst_n rst_src vddd 0 sg13g2_inv_1
xiclk clk clk_src vddd 0 sg13g2_inv_1
xihi pin_hi pin_hi_src vddd 0 sg13g2_inv_1
xilo pin_lo pin_lo_src vddd 0 sg13g2_inv_1

* rx_ctrl
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=100p t_fall=100p)
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rx_ctrl.vvp"]
aadc [pin_lo pin_hi pin_lo pin_lo pin_lo pin_lo pin_lo pin_lo pin_lo clk rst_n]
+ [d_test d_trim_pin4 d_trim_pin3 d_trim_pin2 d_trim_pin1 d_trim_pin0 d_zsel2 d_zsel1 d_zsel0 d_clk d_rst_n] to_logic
actrl [d_test d_trim_pin4 d_trim_pin3 d_trim_pin2 d_trim_pin1 d_trim_pin0 d_zsel2 d_zsel1 d_zsel0 d_clk d_rst_n]
+ [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_zon d_z2 d_z1 d_z0 d_tap d_inj] rtl
adac [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_zon d_z2 d_z1 d_z0 d_tap d_inj]
+ [r_t4 r_t3 r_t2 r_t1 r_t0 r_zon r_z2 r_z1 r_z0 r_tap r_inj] from_logic

* logic outputs through kit inverter pairs
.subckt logic_buffer y a vddd vss
xa m a vddd vss sg13g2_inv_1
xb y m vddd vss sg13g2_inv_1
.ends
xbt4 t4 r_t4 vddd 0 logic_buffer
xbt3 t3 r_t3 vddd 0 logic_buffer
xbt2 t2 r_t2 vddd 0 logic_buffer
xbt1 t1 r_t1 vddd 0 logic_buffer
xbt0 t0 r_t0 vddd 0 logic_buffer
xbzon zon r_zon vddd 0 logic_buffer
xbz2 z2 r_z2 vddd 0 logic_buffer
xbz1 z1 r_z1 vddd 0 logic_buffer
xbz0 z0 r_z0 vddd 0 logic_buffer
xbtap tap r_tap vddd 0 logic_buffer
xbinj inj r_inj vddd 0 logic_buffer

* 10 uA photodiode pulse once the tuning loop has settled
vlight light 0 pwl(0 0 25u 0 25.05u 10u)
xb in out atb vdd 0 vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj receiver_bench diffusion=0.3

.control
save v(out) v(in) v(xb.xdut.vo1) v(xb.xdut.vb) v(xb.xdut.va) v(xb.xdut.xtune.rout) v(xb.xdut.xtune.tap)
tran 20n 35u 0 50n
meas tran out_dark avg v(out) from=22u to=25u
meas tran out_lit avg v(out) from=32u to=35u
meas tran vin_dark avg v(in) from=22u to=25u
meas tran vin_lit avg v(in) from=32u to=35u
meas tran vo1_dark avg v(xb.xdut.vo1) from=22u to=25u
meas tran vo1_lit avg v(xb.xdut.vo1) from=32u to=35u
meas tran lock find v(xb.xdut.xtune.rout) at=25u
meas tran tap find v(xb.xdut.xtune.tap) at=25u
meas tran vb_v find v(xb.xdut.vb) at=25u
meas tran va_v find v(xb.xdut.va) at=25u
let swing_v = out_dark - out_lit
let zt_kohm = swing_v / 10u / 1e3
echo "out_dark_v = $&out_dark"
echo "vx_v = $&vin_dark"
echo "va_v = $&va_v"
echo "vb_v = $&vb_v"
let zt_tia_kohm = (vo1_dark - vo1_lit) / 10u / 1e3
let vin_shift_mv = (vin_dark - vin_lit) * 1e3
let lock_mv = (lock - tap) * 1e3
echo "vo1_lit_v = $&vo1_lit"
echo "out_lit_v = $&out_lit"
echo "zt_tia_kohm = $&zt_tia_kohm"
echo "vin_shift_mv = $&vin_shift_mv"
echo "lock_mv = $&lock_mv"
echo "swing_v = $&swing_v"
echo "zt_kohm = $&zt_kohm"
.endc
.end
