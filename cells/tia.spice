.subckt tia in vo1 va vb ib vdd vss
xamp in n vo1 ib vdd vss otra
xfb vo1 n in va vb vss mos_pair
.ends tia
