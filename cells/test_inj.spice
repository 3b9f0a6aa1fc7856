* eight mirror units in series, the string every mirror array is made of
.subckt test_inj_string d g vss
xm1 d  g n1 vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; fixed unit
xm2 n1 g n2 vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; fixed unit
xm3 n2 g n3 vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; fixed unit
xm4 n3 g n4 vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; fixed unit
xm5 n4 g n5 vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; fixed unit
xm6 n5 g n6 vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; fixed unit
xm7 n6 g n7 vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; fixed unit
xm8 n7 g vss vss sg13_hv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; fixed unit
.ends test_inj_string

.subckt test_inj iref inj out atb ien ienb ten tenb vgn vcn vdd vss

* iref input
* eight strings of eight units have the w/l of one unit, so a single bias-block
* unit on vgn still carries 10 uA while the 64-unit area sets the injector ratio.
xin1 xi vgn vss test_inj_string
xin2 xi vgn vss test_inj_string
xin3 xi vgn vss test_inj_string
xin4 xi vgn vss test_inj_string
xin5 xi vgn vss test_inj_string
xin6 xi vgn vss test_inj_string
xin7 xi vgn vss test_inj_string
xin8 xi vgn vss test_inj_string
xci iref vcn xi vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; fixed cascode unit, 10 uA
xrg iref vgn vss rppd w=1u l=2u ; no dc current, isolates the input node from the gate load

* cascode bias
xmb pb vgn vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 2.5 uA, accuracy not needed
xpd pb pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long for match with xpm
xpm vcn pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 copy into the vcn stack
xcr vcn vcn ys vss sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; cascode current density at 2.5 uA
xsh ys ys vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; near threshold, sets the mirror drains to about vt

* injector, half of the input array
xout1 xo vgn vss test_inj_string
xout2 xo vgn vss test_inj_string
xout3 xo vgn vss test_inj_string
xout4 xo vgn vss test_inj_string
xco1 xc vcn xo vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; two units in series give the input cascode vgs at 5 uA
xco2 s vcn xc vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; two units in series give the input cascode vgs at 5 uA

* the 5 uA is steered, never stopped, so vgn and vcn see no step when inj changes
xsw inj ien s vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small drop at 5 uA, little charge into in
xdump vdd ienb s vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; takes the 5 uA while inj is off

* tap
xtn out ten t vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; under 0.5 kohm over the out range
xtp out tenb t vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; helps the nmos near vx
xrt t atb vss rppd w=1u l=20u ; most of the 5 kohm floor, flat over the out range
.ends test_inj
