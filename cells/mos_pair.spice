.subckt mos_pair x ya yb va vb vss
xma x va ya vss sg13_hv_nmos w=10u l=40u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 400 um2 for vt matching, w/l gives 100 kohm at va - vb = 0.3 v
xmb x vb yb vss sg13_hv_nmos w=10u l=40u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ identical to ma
.ends mos_pair
