* control side of the bench: tester pins through kit inverters on vddd, and rx_ctrl in d_cosim
* each deck gives the rx_ctrl model itself, because only a deck's own $ROOT is expanded

.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=100p t_fall=100p)

.subckt logic_buffer y a vddd vss
xa m a vddd vss sg13g2_inv_1
xb y m vddd vss sg13g2_inv_1
rm m vss 1g
cm m vss 2f
cy y vss 10f
.ends

* a tester pin: a kit inverter whose input is the complement of the level
.subckt tester_pin pin level vddd vss
bset src vss v = v(vddd) * (1 - v(level))
xinv pin src vddd vss sg13g2_inv_1
rpin pin vss 1g
cpin pin vss 10f
.ends

* rx_ctrl with its bridges and output buffers; the clock bridge has one threshold,
* because a band turns 0 -> x -> 1 into two edges
.subckt controller test trim4 trim3 trim2 trim1 trim0 zsel2 zsel1 zsel0 clk rst_n
+ t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd vss
aadc [test trim4 trim3 trim2 trim1 trim0 zsel2 zsel1 zsel0 clk rst_n]
+ [d_test d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_zsel2 d_zsel1 d_zsel0 d_clk d_rst_n] to_logic
actrl [d_test d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_zsel2 d_zsel1 d_zsel0 d_clk d_rst_n]
+ [d_t4 d_t3 d_t2 d_t1 d_t0 d_zon d_z2 d_z1 d_z0 d_tap d_inj] rx_ctrl_rtl
adac [d_t4 d_t3 d_t2 d_t1 d_t0 d_zon d_z2 d_z1 d_z0 d_tap d_inj]
+ [r_t4 r_t3 r_t2 r_t1 r_t0 r_zon r_z2 r_z1 r_z0 r_tap r_inj] from_logic
xbt4 t4 r_t4 vddd vss logic_buffer
xbt3 t3 r_t3 vddd vss logic_buffer
xbt2 t2 r_t2 vddd vss logic_buffer
xbt1 t1 r_t1 vddd vss logic_buffer
xbt0 t0 r_t0 vddd vss logic_buffer
xbzon zon r_zon vddd vss logic_buffer
xbz2 z2 r_z2 vddd vss logic_buffer
xbz1 z1 r_z1 vddd vss logic_buffer
xbz0 z0 r_z0 vddd vss logic_buffer
xbtap tap r_tap vddd vss logic_buffer
xbinj inj r_inj vddd vss logic_buffer
.ends

* static pins for trim, zcode and test, loaded by one reset and four clocks once vddd is up at start;
* rst_n is pulsed, because icarus misses a reset that is low from time 0
.subckt static_pins test trim4 trim3 trim2 trim1 trim0 zsel2 zsel1 zsel0 clk rst_n vddd vss
+ params: trim=16 zcode=0 test=0 start=1u
vtest l_test vss {test}
vtrim4 l_trim4 vss {floor(trim / 16) - 2 * floor(trim / 32)}
vtrim3 l_trim3 vss {floor(trim / 8) - 2 * floor(trim / 16)}
vtrim2 l_trim2 vss {floor(trim / 4) - 2 * floor(trim / 8)}
vtrim1 l_trim1 vss {floor(trim / 2) - 2 * floor(trim / 4)}
vtrim0 l_trim0 vss {floor(trim / 1) - 2 * floor(trim / 2)}
vzsel2 l_zsel2 vss {floor(zcode / 4) - 2 * floor(zcode / 8)}
vzsel1 l_zsel1 vss {floor(zcode / 2) - 2 * floor(zcode / 4)}
vzsel0 l_zsel0 vss {floor(zcode / 1) - 2 * floor(zcode / 2)}
vrst l_rst vss pwl(0 0 {start + 0.2u} 0 {start + 0.21u} 1 {start + 0.4u} 1 {start + 0.41u} 0 {start + 0.6u} 0 {start + 0.61u} 1)
vclk l_clk vss pulse(0 1 {start + 0.8u} 1n 1n 99n 200n 4)
xtest test l_test vddd vss tester_pin
xtrim4 trim4 l_trim4 vddd vss tester_pin
xtrim3 trim3 l_trim3 vddd vss tester_pin
xtrim2 trim2 l_trim2 vddd vss tester_pin
xtrim1 trim1 l_trim1 vddd vss tester_pin
xtrim0 trim0 l_trim0 vddd vss tester_pin
xzsel2 zsel2 l_zsel2 vddd vss tester_pin
xzsel1 zsel1 l_zsel1 vddd vss tester_pin
xzsel0 zsel0 l_zsel0 vddd vss tester_pin
xclk clk l_clk vddd vss tester_pin
xrst rst_n l_rst vddd vss tester_pin
.ends

* the pins at a fixed state with rx_ctrl behind them
.subckt static_controls t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd vss params: trim=16 zcode=0 test=0 start=1u
xpins test trim4 trim3 trim2 trim1 trim0 zsel2 zsel1 zsel0 clk rst_n vddd vss static_pins
+ trim={trim} zcode={zcode} test={test} start={start}
xrtl test trim4 trim3 trim2 trim1 trim0 zsel2 zsel1 zsel0 clk rst_n t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd vss
+ controller
.ends

* the eleven lines held at the levels that a transient left them, for operating points
.subckt held_lines t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd vss
+ params: b_t0=0 b_t1=0 b_t2=0 b_t3=0 b_t4=1 b_zon=0 b_z0=0 b_z1=0 b_z2=0 b_tap=0 b_inj=0
vt0 l_t0 vss {b_t0}
vt1 l_t1 vss {b_t1}
vt2 l_t2 vss {b_t2}
vt3 l_t3 vss {b_t3}
vt4 l_t4 vss {b_t4}
vzon l_zon vss {b_zon}
vz0 l_z0 vss {b_z0}
vz1 l_z1 vss {b_z1}
vz2 l_z2 vss {b_z2}
vtap l_tap vss {b_tap}
vinj l_inj vss {b_inj}
xt0 t0 l_t0 vddd vss tester_pin
xt1 t1 l_t1 vddd vss tester_pin
xt2 t2 l_t2 vddd vss tester_pin
xt3 t3 l_t3 vddd vss tester_pin
xt4 t4 l_t4 vddd vss tester_pin
xzon zon l_zon vddd vss tester_pin
xz0 z0 l_z0 vddd vss tester_pin
xz1 z1 l_z1 vddd vss tester_pin
xz2 z2 l_z2 vddd vss tester_pin
xtap tap l_tap vddd vss tester_pin
xinj inj l_inj vddd vss tester_pin
.ends

* the held lines changing together at a time, as a clock edge of rx_ctrl changes them
.subckt stepped_lines t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd vss
+ params: at=1u b_t0=0 b_t1=0 b_t2=0 b_t3=0 b_t4=1 b_zon=0 b_z0=0 b_z1=0 b_z2=0 b_tap=0 b_inj=0
+ a_t0=0 a_t1=0 a_t2=0 a_t3=0 a_t4=1 a_zon=0 a_z0=0 a_z1=0 a_z2=0 a_tap=0 a_inj=0
vt0 l_t0 vss pwl(0 {b_t0} {at} {b_t0} {at + 1n} {a_t0})
vt1 l_t1 vss pwl(0 {b_t1} {at} {b_t1} {at + 1n} {a_t1})
vt2 l_t2 vss pwl(0 {b_t2} {at} {b_t2} {at + 1n} {a_t2})
vt3 l_t3 vss pwl(0 {b_t3} {at} {b_t3} {at + 1n} {a_t3})
vt4 l_t4 vss pwl(0 {b_t4} {at} {b_t4} {at + 1n} {a_t4})
vzon l_zon vss pwl(0 {b_zon} {at} {b_zon} {at + 1n} {a_zon})
vz0 l_z0 vss pwl(0 {b_z0} {at} {b_z0} {at + 1n} {a_z0})
vz1 l_z1 vss pwl(0 {b_z1} {at} {b_z1} {at + 1n} {a_z1})
vz2 l_z2 vss pwl(0 {b_z2} {at} {b_z2} {at + 1n} {a_z2})
vtap l_tap vss pwl(0 {b_tap} {at} {b_tap} {at + 1n} {a_tap})
vinj l_inj vss pwl(0 {b_inj} {at} {b_inj} {at + 1n} {a_inj})
xt0 t0 l_t0 vddd vss tester_pin
xt1 t1 l_t1 vddd vss tester_pin
xt2 t2 l_t2 vddd vss tester_pin
xt3 t3 l_t3 vddd vss tester_pin
xt4 t4 l_t4 vddd vss tester_pin
xzon zon l_zon vddd vss tester_pin
xz0 z0 l_z0 vddd vss tester_pin
xz1 z1 l_z1 vddd vss tester_pin
xz2 z2 l_z2 vddd vss tester_pin
xtap tap l_tap vddd vss tester_pin
xinj inj l_inj vddd vss tester_pin
.ends
