* OFCC front end, PRBS7 through the limiting stage

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=1 on5k=0 ondcc=0 ramp=1

* run length and largest time step
* The pattern starts 400 ns after the supply ramp begins and the run ends 13 ns after its last bit.
* make proofs reruns the bench at the earlier 50 ps.
.param lead=400n tmax=100p
.csparam lead={lead}
.csparam tmax={tmax}

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref pwl(0 {50u*(1-ramp)} 100n 50u)

* supplies, vdd and the reference ramped from 0
vsup vdd 0 pwl(0 {vdd*(1-ramp)} 100n {vdd})
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, 0 to 20 uA of PRBS7 at 155.52 Mb/s
xpd in vpd drive photodiode ipk=20u
.include prbs7.spice

.control
shell rm -f function.raw
set appendwrite
let tstop = lead + 830e-9

* 2 kOhm: output levels at the data's mean, then the pattern from a supply ramp
alterparam ramp=0
reset
op
let cap_p = v(outp) - v(xls.bias)
let cap_n = v(outn) - v(xls.bias)
alterparam ramp=1
alterparam precharge_p=$&cap_p
alterparam precharge_n=$&cap_n
reset
tran 50p $&tstop 0 $&tmax uic
write function.raw v(drive) v(lop) v(lon) v(vdd) v(sel2k) v(sel5k)

* 5 kOhm on the same sample
alterparam on2k=0
alterparam on5k=1
alterparam ramp=0
alterparam precharge_p=1e10
alterparam precharge_n=1e10
reset
op
let cap_p = v(outp) - v(xls.bias)
let cap_n = v(outn) - v(xls.bias)
alterparam ramp=1
alterparam precharge_p=$&cap_p
alterparam precharge_n=$&cap_n
reset
tran 50p $&tstop 0 $&tmax uic
write function.raw v(drive) v(lop) v(lon) v(vdd) v(sel2k) v(sel5k)
.endc
.end
