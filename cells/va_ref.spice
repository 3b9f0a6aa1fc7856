.subckt va_ref vx va vs ib vdd vss

* sense sink, 5/8 of ib
xp1 ib ib vdd vdd sg13_hv_pmos w=32u l=4u ng=8 as=6.12p ad=5.44p ps=45.9u pd=40.8u ; eight 4u fingers take the 10u sink
xp2 dn ib vdd vdd sg13_hv_pmos w=16u l=4u ng=4 as=3.67p ad=2.72p ps=24.5u pd=20.4u ; four fingers, 5 ua gives the pair 0.53 v of overdrive, so ga/g stays near 4 at the fast corner and -40 c
xn1 dn dn vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; bias unit, long for match
xn2 vs dn vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches xn1

* sense device, the pair's w and l so it carries the pair's threshold
xms vdd va vs vss sg13_hv_nmos w=6.32u l=15.8u ng=1 as=2.149p ad=2.149p ps=13.32u pd=13.32u ; pair device, bulk at vss

.ends va_ref
