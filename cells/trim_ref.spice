.subckt trim_ref top tap t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b vdd vss

* string
xrtop top s0 vss rppd w=1u l=301.6u b=0 ; 58 steps down to code 0, so that code 31 clears +20% with the heads of the step segments
xrs0 s0 s1 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs1 s1 s2 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs2 s2 s3 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs3 s3 s4 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs4 s4 s5 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs5 s5 s6 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs6 s6 s7 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs7 s7 s8 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs8 s8 s9 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs9 s9 s10 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs10 s10 s11 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs11 s11 s12 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs12 s12 s13 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs13 s13 s14 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs14 s14 s15 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs15 s15 s16 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs16 s16 s17 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs17 s17 s18 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs18 s18 s19 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs19 s19 s20 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs20 s20 s21 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs21 s21 s22 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs22 s22 s23 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs23 s23 s24 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs24 s24 s25 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs25 s25 s26 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs26 s26 s27 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs27 s27 s28 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs28 s28 s29 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs29 s29 s30 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrs30 s30 s31 vss rppd w=1u l=4.922u b=0 ; one code step, 1334.7 ohm
xrbot s31 vss vss rppd w=1u l=57.6u b=0 ; 15 kohm, a 135 kohm string draws the full-scale 10 ua from vx

* level 0, t0
xn0_0 s0 t0b l1_0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; no dc current, small size
xp0_0 s0 t0 l1_0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; no dc current, small size
xn0_1 s1 t0 l1_0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_1 s1 t0b l1_0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_2 s2 t0b l1_1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_2 s2 t0 l1_1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_3 s3 t0 l1_1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_3 s3 t0b l1_1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_4 s4 t0b l1_2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_4 s4 t0 l1_2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_5 s5 t0 l1_2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_5 s5 t0b l1_2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_6 s6 t0b l1_3 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_6 s6 t0 l1_3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_7 s7 t0 l1_3 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_7 s7 t0b l1_3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_8 s8 t0b l1_4 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_8 s8 t0 l1_4 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_9 s9 t0 l1_4 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_9 s9 t0b l1_4 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_10 s10 t0b l1_5 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_10 s10 t0 l1_5 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_11 s11 t0 l1_5 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_11 s11 t0b l1_5 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_12 s12 t0b l1_6 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_12 s12 t0 l1_6 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_13 s13 t0 l1_6 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_13 s13 t0b l1_6 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_14 s14 t0b l1_7 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_14 s14 t0 l1_7 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_15 s15 t0 l1_7 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_15 s15 t0b l1_7 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_16 s16 t0b l1_8 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_16 s16 t0 l1_8 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_17 s17 t0 l1_8 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_17 s17 t0b l1_8 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_18 s18 t0b l1_9 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_18 s18 t0 l1_9 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_19 s19 t0 l1_9 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_19 s19 t0b l1_9 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_20 s20 t0b l1_10 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_20 s20 t0 l1_10 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_21 s21 t0 l1_10 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_21 s21 t0b l1_10 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_22 s22 t0b l1_11 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_22 s22 t0 l1_11 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_23 s23 t0 l1_11 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_23 s23 t0b l1_11 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_24 s24 t0b l1_12 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_24 s24 t0 l1_12 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_25 s25 t0 l1_12 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_25 s25 t0b l1_12 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_26 s26 t0b l1_13 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_26 s26 t0 l1_13 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_27 s27 t0 l1_13 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_27 s27 t0b l1_13 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_28 s28 t0b l1_14 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_28 s28 t0 l1_14 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_29 s29 t0 l1_14 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_29 s29 t0b l1_14 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_30 s30 t0b l1_15 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_30 s30 t0 l1_15 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn0_31 s31 t0 l1_15 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp0_31 s31 t0b l1_15 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0

* level 1, t1
xn1_0 l1_0 t1b l2_0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_0 l1_0 t1 l2_0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_1 l1_1 t1 l2_0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_1 l1_1 t1b l2_0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_2 l1_2 t1b l2_1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_2 l1_2 t1 l2_1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_3 l1_3 t1 l2_1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_3 l1_3 t1b l2_1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_4 l1_4 t1b l2_2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_4 l1_4 t1 l2_2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_5 l1_5 t1 l2_2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_5 l1_5 t1b l2_2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_6 l1_6 t1b l2_3 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_6 l1_6 t1 l2_3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_7 l1_7 t1 l2_3 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_7 l1_7 t1b l2_3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_8 l1_8 t1b l2_4 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_8 l1_8 t1 l2_4 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_9 l1_9 t1 l2_4 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_9 l1_9 t1b l2_4 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_10 l1_10 t1b l2_5 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_10 l1_10 t1 l2_5 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_11 l1_11 t1 l2_5 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_11 l1_11 t1b l2_5 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_12 l1_12 t1b l2_6 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_12 l1_12 t1 l2_6 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_13 l1_13 t1 l2_6 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_13 l1_13 t1b l2_6 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_14 l1_14 t1b l2_7 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_14 l1_14 t1 l2_7 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn1_15 l1_15 t1 l2_7 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp1_15 l1_15 t1b l2_7 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0

* level 2, t2
xn2_0 l2_0 t2b l3_0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp2_0 l2_0 t2 l3_0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn2_1 l2_1 t2 l3_0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp2_1 l2_1 t2b l3_0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn2_2 l2_2 t2b l3_1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp2_2 l2_2 t2 l3_1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn2_3 l2_3 t2 l3_1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp2_3 l2_3 t2b l3_1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn2_4 l2_4 t2b l3_2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp2_4 l2_4 t2 l3_2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn2_5 l2_5 t2 l3_2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp2_5 l2_5 t2b l3_2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn2_6 l2_6 t2b l3_3 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp2_6 l2_6 t2 l3_3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn2_7 l2_7 t2 l3_3 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp2_7 l2_7 t2b l3_3 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0

* level 3, t3
xn3_0 l3_0 t3b l4_0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp3_0 l3_0 t3 l4_0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn3_1 l3_1 t3 l4_0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp3_1 l3_1 t3b l4_0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn3_2 l3_2 t3b l4_1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp3_2 l3_2 t3 l4_1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn3_3 l3_3 t3 l4_1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp3_3 l3_3 t3b l4_1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0

* level 4, t4
xn4_0 l4_0 t4b tap vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp4_0 l4_0 t4 tap vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xn4_1 l4_1 t4 tap vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0
xp4_1 l4_1 t4b tap vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn0_0

.ends trim_ref
