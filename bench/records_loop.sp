* OFCC front end, loop gain of both loops with both selects high

.include tia_top_open.spice
.include photodiode.spice
.include limstage.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=1 on5k=1 ondcc=0
.param vm=1 im=0 vr=0 ir=0

* tia_top with each W strap opened into a Tian probe, W on the _a side and the string head on the _b side
xdut in tp_a tpr_a zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tp_b tpr_b vi vi tia_top_open
vprobe tp_b tp_a dc 0 ac {vm}
iprobe 0 tp_b dc 0 ac {im}
vprober tpr_b tpr_a dc 0 ac {vr}
iprober 0 tpr_b dc 0 ac {ir}
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* dark photodiode
xpd in vpd drive photodiode
vdrive drive 0 0

* gain pins, tied to vdd or vss through a 1 kOhm driver
rsel2kup vdd sel2k {1k + (1 - on2k) * 1T}
rsel2kdown sel2k 0 {1k + on2k * 1T}
rsel5kup vdd sel5k {1k + (1 - on5k) * 1T}
rsel5kdown sel5k 0 {1k + on5k * 1T}

* cancellation enable, low as in the benches of the first version
rdccenup vdd dcc_en {1k + (1 - ondcc) * 1T}
rdccendown dcc_en 0 {1k + ondcc * 1T}

* signal-strength output, 20 kOhm to vss
xrrssi rssi 0 0 rppd w=1u l=76.9u $ 20 kOhm

* Z-copy outputs, 10 kOhm to a quiet 1.5 V
xrzcm zcm zcquiet 0 rppd w=1u l=38.2u $ 10 kOhm
xrzcr zcr zcquiet 0 rppd w=1u l=38.2u $ 10 kOhm
vzcquiet zcquiet 0 1.5

* limiting stage on both W
xls tpr_a tp_a lop lon vdd_ls 0 limstage

.control
shell rm -f loop.raw
set appendwrite

* main, both strings
op
write loop.raw v(vdd) v(sel2k) v(sel5k)
ac dec 40 1k 10G
write loop.raw v(tp_a) v(tp_b) i(vprobe)
alterparam vm=0
alterparam im=1
reset
ac dec 40 1k 10G
write loop.raw v(tp_a) v(tp_b) i(vprobe)

* replica, both strings
alterparam im=0
alterparam vr=1
reset
op
write loop.raw v(vdd) v(sel2k) v(sel5k)
ac dec 40 1k 10G
write loop.raw v(tpr_a) v(tpr_b) i(vprober)
alterparam vr=0
alterparam ir=1
reset
ac dec 40 1k 10G
write loop.raw v(tpr_a) v(tpr_b) i(vprober)
.endc
.end
