.subckt otra p n out ib vdd vss

* bias
xmpb ib ib vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ unit pmos, 10 ua from the ib pin
xmpr g1 ib vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ one unit into the replica
xmnr g1 g1 r vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ quarter of a cg device at the same density
xrx r vss vss rppd w=0.5u l=287u b=0  $ same line as the bias block vx copy, 1.40 v at the 9.6 ua that a bias sink gives
xcg1 g1 vss cap_cmim w=50u l=50u  $ 3.75 pf holds g1 against the miller kick from the cg drains
xmpn bc ib vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ one unit for the nmos bias
xrb bc nb vss rppd w=0.5u l=70u b=0  $ 36 kohm puts the mirror cascode gate 0.36 v above nb
xmnb nb nb vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ unit nmos, 10 ua
xcnb nb vss cap_cmim w=30u l=30u  $ 1.35 pf, the cascode gates on nb otherwise couple the inputs

* regulated input p
xcap vdd ap cap_cmim w=15u l=15u  $ 0.34 pf on the supply gates sets the input regulation margin
xmpap ap ib vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ four units, 40 ua in the cg device
xmcp ap g1 p vss sg13_hv_nmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u  $ 0.6 ms at 40 ua, l=1u keeps dibl off the input level
xmsp p nb vss vss sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  $ six units, leaves 20 ua in the supply device when dark
xrsp vdd sp vss rppd w=8u l=40u b=0  $ 1.3 kohm, 0.3 v at full pair current, 320 um2 so that the copy matches to 0.08%
xmfp fp ap sp vdd sg13_hv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ stays saturated up to 240 ua
xmfcp p nb fp vdd sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ puts the supply drain where the copy drain is
xrcp vdd cp vss rppd w=8u l=40u b=0  $ matches the supply degeneration
xmkp kp ap cp vdd sg13_hv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ 1:1 copy of the supply device
xmkcp z nb kp vdd sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ same as the supply cascode

* regulated input n
xcan vdd an cap_cmim w=15u l=15u  $ 0.34 pf on the supply gates sets the input regulation margin
xmpan an ib vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ four units, 40 ua in the cg device
xmcn an g1 n vss sg13_hv_nmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u  $ 0.6 ms at 40 ua, l=1u keeps dibl off the input level
xmsn n nb vss vss sg13_hv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u  $ six units, leaves 20 ua in the supply device when dark
xrsn vdd sn vss rppd w=8u l=40u b=0  $ 1.3 kohm, 0.3 v at full pair current, 320 um2 so that the copy matches to 0.08%
xmfn fn an sn vdd sg13_hv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ stays saturated up to 240 ua
xmfcn n nb fn vdd sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ puts the supply drain where the copy drain is
xrcn vdd cn vss rppd w=8u l=40u b=0  $ matches the supply degeneration
xmkn kn an cn vdd sg13_hv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ 1:1 copy of the supply device
xmkcn d4 nb kn vdd sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ same as the supply cascode

* differencing mirror
xmdc d4 bc h4 vss sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ wide, so h4 keeps the mirror saturated at full scale
xmd h4 d4 e4 vss sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ w/l 80 keeps vdsat near 0.2 v at 220 ua, same area as before
xrd e4 vss vss rppd w=8u l=24u b=0  $ 0.8 kohm degeneration, 192 um2 for matching
xmmc z bc h5 vss sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ matches xmdc
xmm h5 d4 e5 vss sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ matches xmd
xrm e5 vss vss rppd w=8u l=24u b=0  $ 0.8 kohm degeneration, 192 um2 for matching

* output
xmpu out ib vdd vdd sg13_hv_pmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  $ ten units, 100 ua pull-up
xmo out z vss vss sg13_hv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ wide for 450 ua at 0.15 v
xcc out m cap_cmim w=11u l=11u  $ 0.18 pf, loop crossovers of 3 to 8 mhz over the corners
xrz m z vss rppd w=1u l=20u b=0  $ 5 kohm nulling resistor
.ends otra
