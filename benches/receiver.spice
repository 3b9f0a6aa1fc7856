* the macro on its bench: photodiode on IN, IREF source, next stage on OUT, tester on ATB
.subckt receiver_bench in out atb vdd vss vddd light t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj
+ params: test=0 diffusion=0.3 acmag=0 rshunt=100meg iref_follow=1 iref_start=0 iref_rise=2u
xpd in vss light photodiode test={test} diffusion={diffusion} acmag={acmag}

* smu-class reference source, applied with vdd by the tester unless iref_follow=0,
* when it ramps up from iref_start over iref_rise whatever the supplies do
biref vss iref i = 10u * ({iref_follow} * v(vdd) / {vdd}
+ + (1 - {iref_follow}) * min(max((time - {iref_start}) / {iref_rise}, 0), 1))
rref iref vss {rshunt}

* next stage and tester
cout out vss 0.5p
catb atb vss 10p
ratb atb vss 10meg

xdut in out atb iref vdd vss vddd t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj visoran
.ends
