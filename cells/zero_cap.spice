.subckt zero_cap a b zon z0 z1 z2 zonb z0b z1b z2b vdd vss

* base unit
xcbase tbase a cap_cmim w=21.03u l=21.03u  $ 0.667 pf unit
xmsbase tbase zon b vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 12 kohm, 8 ns with one unit
xmhbase tbase zonb a vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ only holds the plate at a

* group 0, one unit
xcg0 tg0 a cap_cmim w=21.03u l=21.03u  $ 0.667 pf unit
xmsg0 tg0 z0 b vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 12 kohm, 8 ns with one unit
xmhg0 tg0 z0b a vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ only holds the plate at a

* group 1, two units
xcg1a tg1 a cap_cmim w=21.03u l=21.03u  $ 0.667 pf unit
xcg1b tg1 a cap_cmim w=21.03u l=21.03u  $ 0.667 pf unit
xmsg1 tg1 z1 b vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 6 kohm, 8 ns with two units
xmhg1 tg1 z1b a vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ only holds the plate at a

* group 2, four units
xcg2a tg2 a cap_cmim w=21.03u l=21.03u  $ 0.667 pf unit
xcg2b tg2 a cap_cmim w=21.03u l=21.03u  $ 0.667 pf unit
xcg2c tg2 a cap_cmim w=21.03u l=21.03u  $ 0.667 pf unit
xcg2d tg2 a cap_cmim w=21.03u l=21.03u  $ 0.667 pf unit
xmsg2 tg2 z2 b vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 3 kohm, 8 ns with four units
xmhg2 tg2 z2b a vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ only holds the plate at a
.ends zero_cap
