.subckt bias vgn vcn vx ib1 ib2 ib3 ib4 ib5 ib6 vdd vss

* 10 uA sinks, iref input units
xm1 s1 vgn vss vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; iref mirror unit, 10 uA, as in test_inj
xc1 ib1 vcn s1 vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; iref cascode unit
xm2 s2 vgn vss vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; as xm1
xc2 ib2 vcn s2 vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as xc1
xm3 s3 vgn vss vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; as xm1
xc3 ib3 vcn s3 vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as xc1
xm4 s4 vgn vss vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; as xm1
xc4 ib4 vcn s4 vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as xc1
xm5 s5 vgn vss vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; as xm1
xc5 ib5 vcn s5 vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as xc1
xm6 s6 vgn vss vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; as xm1
xc6 ib6 vcn s6 vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as xc1

* vx copy
xm7 s7 vgn vss vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; as xm1
xc7 pg vcn s7 vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as xc1
xpd pg pg vdd vdd sg13_hv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long, small vds error against xpm
xpm vx pg vdd vdd sg13_hv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches xpd
xrx vx vss vss rppd w=0.5u l=287u b=0 ; the otra's own vx line, 1.40 v at the 9.6 uA of a sink
xcx vx vss cap_cmim w=20u l=20u ; 0.6 pF, quiets vx for the va loop

.ends bias
