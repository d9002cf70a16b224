* OFCC front end, loop gain of the average photocurrent cancellation

.include tia_top_open.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=1 on5k=0 ondcc=1 iavg=20u
.param vm=1 im=0 vhold=0

* tia_top with vi opened into a Tian probe, the OTA and C_I on the _a side and the sink gates on the _b side
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 outn outp vi_a vi_b tia_top_open
vprobe vi_b vi_a dc 0 ac {vm}
iprobe 0 vi_b dc 0 ac {im}
ibias vdd iref 50u

* operating point held at the balance
* With the loop's sign reversed, ngspice's operating point lands on a rail of vi, where no loop gain can be
* read, and a servo from outp - outn to vi failed to converge at 5 kOhm and 250 uA (slow_cold), where the
* transient operating point left vi unsettled. So vi is held by a plain source through an inductor that is
* open down to the sweep's lowest frequency (63 TOhm at 1 Hz, against the 16 GOhm of C_I there), and a DC
* sweep of that source finds the vi at which outp equals outn. The sink and the OFCC see the same DC path
* whatever the OTA's sign, so the balance is the same with the inputs swapped.
vhold hold 0 dc {vhold}
lhold hold vi_b 1e13

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, average current only
xpd in vpd drive photodiode iavg={iavg}
vdrive drive 0 0

.control
set num_threads=1
shell rm -f dcc_pm.raw
set appendwrite

* 2 kOhm, 20 uA
reset
dc vhold 0.3 2.5 10m
meas dc vi_held when v(outp)=v(outn)
alterparam vhold=$&vi_held
reset
op
write dcc_pm.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(vi_a) v(outp) v(outn)
ac dec 20 1 1G
write dcc_pm.raw v(vi_a) v(vi_b) i(vprobe)
alterparam vm=0
alterparam im=1
reset
ac dec 20 1 1G
write dcc_pm.raw v(vi_a) v(vi_b) i(vprobe)

* 2 kOhm, 250 uA
alterparam iavg=250u
alterparam vm=1
alterparam im=0
reset
dc vhold 0.3 2.5 10m
meas dc vi_held when v(outp)=v(outn)
alterparam vhold=$&vi_held
reset
op
write dcc_pm.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(vi_a) v(outp) v(outn)
ac dec 20 1 1G
write dcc_pm.raw v(vi_a) v(vi_b) i(vprobe)
alterparam vm=0
alterparam im=1
reset
ac dec 20 1 1G
write dcc_pm.raw v(vi_a) v(vi_b) i(vprobe)

* 5 kOhm, 20 uA on the same sample
alterparam on2k=0
alterparam on5k=1
alterparam iavg=20u
alterparam vm=1
alterparam im=0
reset
dc vhold 0.3 2.5 10m
meas dc vi_held when v(outp)=v(outn)
alterparam vhold=$&vi_held
reset
op
write dcc_pm.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(vi_a) v(outp) v(outn)
ac dec 20 1 1G
write dcc_pm.raw v(vi_a) v(vi_b) i(vprobe)
alterparam vm=0
alterparam im=1
reset
ac dec 20 1 1G
write dcc_pm.raw v(vi_a) v(vi_b) i(vprobe)

* 5 kOhm, 250 uA
alterparam iavg=250u
alterparam vm=1
alterparam im=0
reset
dc vhold 0.3 2.5 10m
meas dc vi_held when v(outp)=v(outn)
alterparam vhold=$&vi_held
reset
op
write dcc_pm.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(vi_a) v(outp) v(outn)
ac dec 20 1 1G
write dcc_pm.raw v(vi_a) v(vi_b) i(vprobe)
alterparam vm=0
alterparam im=1
reset
ac dec 20 1 1G
write dcc_pm.raw v(vi_a) v(vi_b) i(vprobe)
.endc
.end
