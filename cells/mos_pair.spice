.subckt mos_pair x ya yb va vb vss
xma x va ya vss sg13_hv_nmos w=12.65u l=31.6u ng=1 as=4.301p ad=4.301p ps=25.98u pd=25.98u  $ 400 um2 for vt matching, w/l 0.4 keeps va - vb to 0.29 v at the slow corner and 125 c, where va meets the rail
xmb x vb yb vss sg13_hv_nmos w=12.65u l=31.6u ng=1 as=4.301p ad=4.301p ps=25.98u pd=25.98u  $ identical to ma
.ends mos_pair
