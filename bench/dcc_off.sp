* OFCC front end, cancellation held off with both selects low

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=0 ondcc=1

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, 20 uA average into the open amplifier
xpd in vpd drive photodiode iavg=20u
vdrive drive 0 0

.control
shell rm -f dcc_off.raw
set appendwrite

* both selects low, dcc_en high
op
write dcc_off.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi) i(vrssi)
.endc
.end
