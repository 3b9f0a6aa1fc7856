.subckt tia in vo1 va vb ib vdd vss
xamp in n vo1 ib vdd vss otra
xfb vo1 n in va vb vss mos_pair
xdummy n vss cap_cmim w=36u l=36u  $ 1.96 pf, just under the photodiode so that in stays the slower input
.ends tia
