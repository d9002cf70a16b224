* OFCC front end, transimpedance with the average photocurrent cancelled

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=1 on5k=0 ondcc=1 iavg=20u

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, the average current and 1 A of AC photocurrent
xpd in vpd drive photodiode ipk=1 iavg={iavg}
vdrive drive 0 0 ac 1

.control
shell rm -f dcc_ac.raw
set appendwrite

* 2 kOhm, 20 uA
op
write dcc_ac.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi)
ac dec 20 10 10G
write dcc_ac.raw v(outp) v(outn)

* 2 kOhm, 100 uA
alterparam iavg=100u
reset
op
write dcc_ac.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi)
ac dec 20 10 10G
write dcc_ac.raw v(outp) v(outn)

* 2 kOhm, 250 uA
alterparam iavg=250u
reset
op
write dcc_ac.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi)
ac dec 20 10 10G
write dcc_ac.raw v(outp) v(outn)

* 5 kOhm, 20 uA on the same sample
alterparam on2k=0
alterparam on5k=1
alterparam iavg=20u
reset
op
write dcc_ac.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi)
ac dec 20 10 10G
write dcc_ac.raw v(outp) v(outn)

* 5 kOhm, 100 uA
alterparam iavg=100u
reset
op
write dcc_ac.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi)
ac dec 20 10 10G
write dcc_ac.raw v(outp) v(outn)

* 5 kOhm, 250 uA
alterparam iavg=250u
reset
op
write dcc_ac.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi)
ac dec 20 10 10G
write dcc_ac.raw v(outp) v(outn)
.endc
.end
