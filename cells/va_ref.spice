.subckt va_ref vx va vs ib vdd vss

* sense sink, 5/8 of ib
xp1 ib ib vdd vdd sg13_hv_pmos w=32u l=4u ng=8 as=6.12p ad=5.44p ps=45.9u pd=40.8u ; eight 4u fingers take the 10u sink
xp2 dn ib vdd vdd sg13_hv_pmos w=20u l=4u ng=5 as=4.08p ad=3.4p ps=30.6u pd=25.5u ; five fingers, 6.25u gives 0.75 v overdrive
xn1 dn dn vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; bias unit, long for match
xn2 vs dn vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches xn1

* sense device, the pair's w and l so it carries the pair's threshold
xms vdd va vs vss sg13_hv_nmos w=10u l=40u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; pair device, bulk at vss

.ends va_ref
