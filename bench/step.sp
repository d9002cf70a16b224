* OFCC front end, 20 uA photocurrent step

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=1 on5k=0 ondcc=0

* largest time step
* make proofs reruns the bench at the earlier 10 ps.
.param tmax=50p
.csparam tmax={tmax}

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, 0 to 20 uA with 100 ps edges
xpd in vpd drive photodiode ipk=20u
vdrive drive 0 pwl(0 0 20n 0 20.1n 1 70n 1 70.1n 0)

.control
shell rm -f step.raw
set appendwrite

* 2 kOhm
tran 10p 120n 0 $&tmax
write step.raw v(drive) v(outp) v(outn) v(vdd) v(sel2k) v(sel5k)

* 5 kOhm on the same sample
alterparam on2k=0
alterparam on5k=1
reset
tran 10p 120n 0 $&tmax
write step.raw v(drive) v(outp) v(outn) v(vdd) v(sel2k) v(sel5k)
.endc
.end
