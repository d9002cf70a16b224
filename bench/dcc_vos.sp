* OFCC front end, residual differential output with the loop closed

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=1 iavg=0

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, dark, then 100 uA average
xpd in vpd drive photodiode iavg={iavg}
vdrive drive 0 0

.control
shell rm -f dcc_vos.raw
set appendwrite

* 5 kOhm, dark
op
write dcc_vos.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(outp) v(outn) v(xdut.vi)

* 5 kOhm, 100 uA on the same sample
alterparam iavg=100u
reset
op
write dcc_vos.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(outp) v(outn) v(xdut.vi)
.endc
.end
