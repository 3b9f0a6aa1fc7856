* eight mirror units in series, the string every mirror array is made of
.subckt test_inj_string d g vss
xm1 d  g n1 vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; unit, w/l 1.3 keeps the pin under 1.1 v at ss and -40 c, 83 um2 for the injector ratio
xm2 n1 g n2 vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; unit
xm3 n2 g n3 vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; unit
xm4 n3 g n4 vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; unit
xm5 n4 g n5 vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; unit
xm6 n5 g n6 vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; unit
xm7 n6 g n7 vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; unit
xm8 n7 g vss vss sg13_hv_nmos w=10.4u l=8u ng=1 as=3.536p ad=3.536p ps=21.48u pd=21.48u ; unit
.ends test_inj_string

* pin clamp for iref ahead of vdd
.subckt test_inj_clamp iref vcn vdd vss
* while vdd is off the cascodes have no gate drive, and the source would charge the
* pin and vgn far above the ratings, so xcl takes the current until vcn is up. xcu
* holds cg at the pin until vdd rises, with its well on the pin, the highest node then.
xcl iref cg vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 10 uA near the normal pin level, long for low leakage
xcu cg vdd iref iref sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; charges one gate only
xcd cg vcn vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, releases the clamp once vcn can run the iref input
.ends test_inj_clamp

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
xci iref vcn xi vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; cascode unit, 10 uA
xrg iref vgn vss rppd w=1u l=2u ; no dc current, isolates the input node from the gate load

* cascode bias
xmb pb vgn vss vss sg13_hv_nmos w=2.6u l=8u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u ; a quarter of a unit, about 2.5 uA
xpd pb pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long for match with xpm
xpm vcn pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 copy into the vcn stack
xcr vcn vcn ys vss sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; cascode current density at 2.5 uA
xsh ys ys vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; near threshold, sets the mirror drains to about vt
xcv vcn vss cap_cmim w=20u l=20u ; 0.6 pF, holds vcn against the kick from s when inj changes

* injector, a copy of the input array
xout1 xo vgn vss test_inj_string
xout2 xo vgn vss test_inj_string
xout3 xo vgn vss test_inj_string
xout4 xo vgn vss test_inj_string
xout5 xo vgn vss test_inj_string
xout6 xo vgn vss test_inj_string
xout7 xo vgn vss test_inj_string
xout8 xo vgn vss test_inj_string
xco s vcn xo vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; as xci, so xo sits where xi does

* the 10 uA is steered, never stopped, so vgn and vcn see no step when inj changes
xsw inj ien s vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small drop at 10 uA, little charge into in
xdump vdd ienb s vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; takes the 10 uA while inj is off

* iref clamp
xclamp iref vcn vdd vss test_inj_clamp

* tap
xtn out ten t vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; under 0.5 kohm over the out range
xtp out tenb t vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; helps the nmos near vx
xrt t atb vss rppd w=1u l=23u ; most of the 5 kohm floor, flat over the out range, kept above it at bcs and -40 c
.ends test_inj
