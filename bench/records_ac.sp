* OFCC front end, transimpedance against frequency for the model records

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=1 on5k=0 ondcc=0
.param cpd=0.5p

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, 1 A of AC photocurrent
xpd in vpd drive photodiode ipk=1 cpd={cpd}
vdrive drive 0 0 ac 1

.control
shell rm -f ac.raw
set appendwrite

* 2 kOhm
op
write ac.raw v(vdd) v(sel2k) v(sel5k)
ac dec 40 100k 10G
write ac.raw v(outp) v(outn) i(vzcm)

* 5 kOhm on the same sample
alterparam on2k=0
alterparam on5k=1
reset
op
write ac.raw v(vdd) v(sel2k) v(sel5k)
ac dec 40 100k 10G
write ac.raw v(outp) v(outn) i(vzcm)

* both strings, about 1.43 kOhm
alterparam on2k=1
reset
op
write ac.raw v(vdd) v(sel2k) v(sel5k)
ac dec 40 100k 10G
write ac.raw v(outp) v(outn) i(vzcm)
.endc
.end
