.subckt mos_pair x ya yb va vb vss
xma x va ya vss sg13_hv_nmos w=6.32u l=15.8u ng=1 as=2.149p ad=2.149p ps=13.32u pd=13.32u  $ 100 um2, because the channel lag falls as l^4 at fixed w/l; w/l 0.4 keeps va - vb to 0.30 v at the slow corner and 125 c
xmb x vb yb vss sg13_hv_nmos w=6.32u l=15.8u ng=1 as=2.149p ad=2.149p ps=13.32u pd=13.32u  $ identical to ma
.ends mos_pair
