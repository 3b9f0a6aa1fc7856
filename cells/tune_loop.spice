.subckt tune_loop va vb vas vbs vx ibrep ibota1 ibota2 ibva t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b vdd vss

* replica
xrep rp rn rout ibrep vdd vss otra
xpair rout rn rp va vb vss mos_pair
xcrp rp vss cap_cmim w=26u l=26u ; 1 pF keeps the p input the slower one, worth 2 degrees of replica margin at fast and -40 c
xcf rout rn cap_cmim w=8u l=8u ; 0.1 pF of lead across the pair, 20 degrees of replica margin at the fast corner and -40 c
xtrim rp tap t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b vdd vss trim_ref

* vb loop
xotab rout tap vb ibota1 vdd vss tune_ota
xhold vb vss cap_cmim w=85u l=85u ; 10.7 pF, with the four mb gates holds vb against pair kickback, a little over xholda so that vb trails va on the supply ramp

* va loop
xotaa vx vs va ibota2 vdd vss tune_ota
xvaref vx va vs ibva vdd vss va_ref
xholda va vss cap_cmim w=80u l=80u ; 9.6 pF, keeps the ma gates still at the replica crossover

* vb clamp
* vb above va turns every pair negative and can latch the replica with vb at the rail, so xcl,
* forty copies of xcd, sinks the whole ota pull-up once vb reaches va.
* xcd takes its current from the xotab bias rather than from vx, because vx lags the ota
* pull-up during the supply ramp and a starved xcd let vb pass va by 38 mv.
xcb h ibota1 vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 1.5 uA, 0.15 of the xotab diode
xcn h h vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror diode, accuracy not needed
xcs g h vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xcn
xcd g g va va sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit, sets g one vsg below va
xcl vss g vb vb sg13_hv_pmos w=80u l=2u ng=4 as=10.2p ad=13.6p ps=61.4u pd=81.4u ; forty units beat the 30 uA pull-up at vb = va

* slave lines
* the signal pairs' channels couple vo1 and out into their gates, so the slaves sit on 30 and
* 34 pF, behind 5 kohm from the ota outputs and the replica gates
xrsa va vas vss rppd w=1u l=19.5u b=0 ; 5 kohm, 0.15 us with the slave capacitor
xrsb vb vbs vss rppd w=1u l=19.5u b=0 ; matches xrsa, so vas - vbs follows va - vb
xcsa vss vas vss vss sg13_hv_nmos w=450u l=15u ng=30 as=79p ad=77p ps=485u pd=470u ; 30 pF of gate, inverted from 2.5 v on; the otas charge it at power-up, so more slows the start
xcsb vss vbs vss vss sg13_hv_nmos w=510u l=15u ng=34 as=89p ad=87p ps=549u pd=533u ; 34 pF, so that vb trails va on the supply ramp as xhold does

.ends tune_loop
