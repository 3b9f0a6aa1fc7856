.subckt va_ref vx va vs ib vdd vss

* sense sink, 5/8 of ib
xp1 ib ib vdd vdd sg13_hv_pmos w=32u l=4u ng=8 as=6.12p ad=5.44p ps=45.9u pd=40.8u ; eight 4u fingers take the 10u sink
xp2 dn ib vdd vdd sg13_hv_pmos w=20u l=4u ng=5 as=4.08p ad=3.4p ps=30.6u pd=25.5u ; five fingers, 6.25u gives 0.75 v overdrive
xn1 dn dn vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; bias unit, long for match
xn2 vs dn vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches xn1

* sense device, the pair's w and l so it carries the pair's threshold
xms vdd va vs vss sg13_hv_nmos w=10u l=40u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; pair device, bulk at vss

* va clamp
* the ota drives va to its rail when vx + vt + 0.75 v lies above the supply, so xpk sinks the
* whole 30 ua pull-up once va comes within the drop across xrc of vdd. xck holds the gate of xpk,
* because va otherwise drags k along at the replica crossover and the replica loop loses 14 degrees.
xrc vdd c vss rppd w=0.5u l=65u b=0 ; 33.5 kohm, 0.21 v at 6.25 ua, at least 0.19 v at the low rppd corner
xn3 k dn vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches xn1
xpr k k c c sg13_hv_pmos w=20u l=2u ng=2 as=5.1p ad=3.4p ps=30.7u pd=20.34u ; reference for the knee
xpk vss k va va sg13_hv_pmos w=120u l=2u ng=12 as=22.1p ad=20.4p ps=132.2u pd=122.0u ; six xpr copies, 37.5 ua at the knee beats the pull-up
xck vdd k cap_cmim w=52u l=52u ; 4 pF

.ends va_ref
