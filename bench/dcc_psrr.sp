* OFCC front end, supply ripple to the differential output with 100 uA cancelled

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=1 on5k=0 ondcc=1

* sweep: 10 MHz alone, or the whole curve for the datasheet with curve=1 (make curves)
.param curve=0
.csparam curve={curve}

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies, ripple on vdd alone
vsup vdd 0 {vdd} ac 1
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, 100 uA average
xpd in vpd drive photodiode iavg=100u
vdrive drive 0 0

.control
shell rm -f dcc_psrr.raw
set appendwrite

* 2 kOhm
* The pins are judged by how they follow the ripple on vdd, so no operating point is written.
if curve > 0
  ac dec 40 100k 1G
else
  ac lin 3 9.9meg 10.1meg
end
write dcc_psrr.raw v(outp) v(outn) v(vdd) v(sel2k) v(sel5k) v(dcc_en)

* 5 kOhm on the same sample
alterparam on2k=0
alterparam on5k=1
reset
if curve > 0
  ac dec 40 100k 1G
else
  ac lin 3 9.9meg 10.1meg
end
write dcc_psrr.raw v(outp) v(outn) v(vdd) v(sel2k) v(sel5k) v(dcc_en)
.endc
.end
