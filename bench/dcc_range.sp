* OFCC front end, range of the average photocurrent cancellation

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=1 on5k=0 ondcc=1

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, the drive in volts is the average photocurrent in amperes
* The sweep ends at 1 mA, four times the row. Past about 1.3 mA the amplifier leaves its window and the
* sweep needs the transient operating point, which takes minutes a point.
xpd in vpd drive photodiode ipk=1
vdrive drive 0 0

.control
shell rm -f dcc_range.raw
set appendwrite

* 2 kOhm
op
write dcc_range.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en)
dc vdrive 0 1m 5u
write dcc_range.raw v(outp) v(outn)

* 5 kOhm on the same sample
alterparam on2k=0
alterparam on5k=1
reset
op
write dcc_range.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en)
dc vdrive 0 1m 5u
write dcc_range.raw v(outp) v(outn)
.endc
.end
