* the macro on its bench: photodiode on IN, IREF source, next stage on OUT, tester on ATB
.subckt receiver_bench in out atb vdd vss vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj
+ params: test=0 diffusion=0.3 acmag=0 rshunt=100meg
xpd in vss light photodiode test={test} diffusion={diffusion} acmag={acmag}

* smu-class reference source, applied with vdd by the tester
giref vss iref vdd vss {10u / vdd}
rref iref vss {rshunt}

* next stage and tester
cout out vss 0.5p
catb atb vss 10p
ratb atb vss 10meg

xdut in out atb iref vdd vss vddd t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj visoran
.ends
