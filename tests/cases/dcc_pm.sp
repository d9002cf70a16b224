* dcc_pm bench stand-in, a synthetic two-pole loop with a Tian probe
* The loop senses vi_b through a unit transconductance into two RC poles and
* drives vi_a from an inverting source with 100 Ohm output resistance into a
* 1 kOhm load, whose divider the gain makes up, so T = a0/((1+s/p1)(1+s/p2)).
* A DC source in series with the output sets vi_a's operating point, which rises with iavg, and the
* sensing takes the same level away, so the operating point holds whatever the loop's sign.
.param a0=200 p1=20 p2=30e3 iavg=20e-6 on2k=1 on5k=0 enable=1
.param vm=1 im=0
vdd vdd 0 dc 3.3
vsel2k sel2k 0 dc {3.3*on2k}
vsel5k sel5k 0 dc {3.3*on5k}
vdcc dcc_en 0 dc {3.3*enable}
* outp and outn at the held operating point, balanced
voutp outp 0 dc 1.5
voutn outn 0 dc 1.5
vprobe vi_b vi_a dc 0 ac {vm}
iprobe 0 vi_b dc 0 ac {im}
rload vi_b 0 1k
g1 0 m1 vi_b sensed 1m
vsensed sensed 0 dc {(0.4+4k*iavg)/1.1}
r1 m1 0 1k
c1 m1 0 {1/(6.283185307179586*1k*p1)}
g2 0 m2 m1 0 1m
r2 m2 0 1k
c2 m2 0 {1/(6.283185307179586*1k*p2)}
edrive drive 0 m2 0 {-a0*1.1}
vlevel level drive dc {0.4+4k*iavg}
rout level vi_a 100
.control
set num_threads=1
set appendwrite
* 2k at 20 uA
op
write dcc_pm.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(vi_a) v(outp) v(outn)
ac dec 40 1 1e8
write dcc_pm.raw frequency v(vi_a) v(vi_b) i(vprobe)
alterparam vm=0
alterparam im=1
reset
ac dec 40 1 1e8
write dcc_pm.raw frequency v(vi_a) v(vi_b) i(vprobe)
* 2k at 250 uA
alterparam vm=1
alterparam im=0
alterparam iavg=250e-6
alterparam a0=600
alterparam p2=40e3
reset
op
write dcc_pm.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(vi_a) v(outp) v(outn)
ac dec 40 1 1e8
write dcc_pm.raw frequency v(vi_a) v(vi_b) i(vprobe)
alterparam vm=0
alterparam im=1
reset
ac dec 40 1 1e8
write dcc_pm.raw frequency v(vi_a) v(vi_b) i(vprobe)
* 5k at 20 uA
alterparam vm=1
alterparam im=0
alterparam on2k=0
alterparam on5k=1
alterparam iavg=20e-6
alterparam a0=400
alterparam p2=25e3
reset
op
write dcc_pm.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(vi_a) v(outp) v(outn)
ac dec 40 1 1e8
write dcc_pm.raw frequency v(vi_a) v(vi_b) i(vprobe)
alterparam vm=0
alterparam im=1
reset
ac dec 40 1 1e8
write dcc_pm.raw frequency v(vi_a) v(vi_b) i(vprobe)
* 5k at 250 uA
alterparam vm=1
alterparam im=0
alterparam iavg=250e-6
alterparam a0=1500
alterparam p2=50e3
reset
op
write dcc_pm.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(vi_a) v(outp) v(outn)
ac dec 40 1 1e8
write dcc_pm.raw frequency v(vi_a) v(vi_b) i(vprobe)
alterparam vm=0
alterparam im=1
reset
ac dec 40 1 1e8
write dcc_pm.raw frequency v(vi_a) v(vi_b) i(vprobe)
.endc
.end
