* OFCC front end, signal-strength output against the average photocurrent

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=1 on5k=0 ondcc=1

* sweep step, on a grid that holds 10, 60 and 250 uA
* make proofs reruns the bench at the earlier 2 uA.
.param sweep_step=5u
.csparam sweep_step={sweep_step}

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, the drive in volts is the average photocurrent in amperes
xpd in vpd drive photodiode ipk=1
vdrive drive 0 0

.control
shell rm -f rssi.raw
set appendwrite

* 2 kOhm
op
write rssi.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en)
dc vdrive 0 260u $&sweep_step
write rssi.raw i(vrssi)

* 5 kOhm on the same sample
alterparam on2k=0
alterparam on5k=1
reset
op
write rssi.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en)
dc vdrive 0 260u $&sweep_step
write rssi.raw i(vrssi)
.endc
.end
