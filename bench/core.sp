* OFCC front end, 5 kOhm transimpedance of the drawn core

.include ../ip/tia_top.spice
.include ../ip/bias.spice
.include ../ip/dcc.spice
.include ../ip/sink.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=0

* front end, the bias block and the cancellation loop as schematic fixtures
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, 1 A of AC photocurrent
xpd in vpd drive photodiode ipk=1
vdrive drive 0 0 ac 1

.control
shell rm -f ac.raw
set appendwrite

* 5 kOhm
op
write ac.raw v(vdd) v(sel2k) v(sel5k)
ac dec 40 100k 10G
write ac.raw v(outp) v(outn) i(vzcm)
.endc
.end
