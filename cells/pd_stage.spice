.subckt pd_stage vo1 out va vb ib zon z0 z1 z2 zonb z0b z1b z2b vdd vss
xamp p n out ib vdd vss otra
xin vo1 p n va vb vss mos_pair
xfb out n p va vb vss mos_pair
xzero vo1 p zon z0 z1 z2 zonb z0b z1b z2b vdd vss zero_cap
.ends pd_stage
