.subckt lshv a y yb hold vddd vdd vss

* input inverter on vddd
xia ab a vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; thin oxide, sees vddd only
xib ab a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; thin oxide, sees vddd only

* hold inverted, 3.3 v domain
xhp holdb hold vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static load only
xhn holdb hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static load only

* cross-coupled core, n2 follows a
xpa n1 n2 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so a 1.08 v gate still wins
xpb n2 n1 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so a 1.08 v gate still wins
xna n1 a e vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, gate only 1.08 v at worst
xne e holdb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, keeps xna strong
xnb n2 ab vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, gate only 1.08 v at worst

* a half-powered vddd can leave a anywhere, so hold opens the n1 pull-down
* through xne and pulls n2 low, which sets y low and yb high.
xnh n2 hold vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 3.3 v gate, beats xpb

* outputs
xyp y n1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives switch gates in a few ns
xyn y n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives switch gates in a few ns
xzp yb n2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives switch gates in a few ns
xzn yb n2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives switch gates in a few ns
.ends lshv
