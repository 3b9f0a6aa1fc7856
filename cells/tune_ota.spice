.subckt tune_ota inp inn out ib vdd vss

* bias mirror
xm1 ib ib vdd vdd sg13_hv_pmos w=40u l=2u ng=2 as=10.2p ad=6.8p ps=61.4u pd=40.7u ; two 20u units take the 10u sink at low overdrive
xm2 tail ib vdd vdd sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; one unit, 5u tail

* input pair
xm3 d3 inn tail tail sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u ; long for low gm at the 5u tail, so cc and the slew stay moderate
xm4 d4 inp tail tail sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u ; matches xm3
xm5 d3 d3 vss vss sg13_hv_nmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u ; 2.5u at the output stage current density
xm6 d4 d3 vss vss sg13_hv_nmos w=4u l=3u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u ; matches xm5

* output stage
xm8 out ib vdd vdd sg13_hv_pmos w=120u l=2u ng=6 as=23.8p ad=20.4p ps=142.4u pd=122.0u ; six units, 30u pull-up within 0.2 v of vdd
xm7 out d4 vss vss sg13_hv_nmos w=48u l=3u ng=12 as=8.84p ad=8.16p ps=56.8u pd=52.3u ; twelve xm5 units for 30u, no systematic offset
xcc d4 out cap_cmim w=64u l=64u ; 6 pF sets the vb loop crossover, 0.2 to 0.6 MHz over the corners

.ends tune_ota
