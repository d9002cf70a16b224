* OFCC front end, PRBS7 on an average photocurrent through the limiting stage

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=1 on5k=0 ondcc=1

* run length and largest time step
* The run starts at the settled operating point, so the pattern needs only a short lead.
* make proofs reruns the bench at the earlier 400 ns and 50 ps.
.param lead=50n tmax=100p
.csparam lead={lead}
.csparam tmax={tmax}

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, 20 uA peak-to-peak of PRBS7 at 155.52 Mb/s on 90 uA
* The drive holds its mean until the pattern starts, so the operating point is the settled loop at 100 uA
* and the coupling of the limiting stage is charged to the data's mean.
xpd in vpd drive photodiode ipk=20u iavg=90u
.include prbs7.spice

.control
shell rm -f dcc_eye.raw
set appendwrite
let tstop = lead + 830e-9

* 2 kOhm, from the operating point
tran 50p $&tstop 0 $&tmax
write dcc_eye.raw v(drive) v(lop) v(lon) v(vdd) v(sel2k) v(sel5k) v(dcc_en)

* 5 kOhm on the same sample
alterparam on2k=0
alterparam on5k=1
reset
tran 50p $&tstop 0 $&tmax
write dcc_eye.raw v(drive) v(lop) v(lon) v(vdd) v(sel2k) v(sel5k) v(dcc_en)
.endc
.end
