* loop bench stand-in, two synthetic two-pole loops with Tian probes
* Each loop senses tp_b through a unit transconductance into two RC poles and
* drives tp_a from an inverting source with 100 Ohm output resistance into a
* 1 kOhm load, whose divider the gain makes up, so T = A0/((1+s/p1)(1+s/p2)).
.param a0m=1000 p1m=100e3 p2m=200e6
.param a0r=300 p1r=1e6 p2r=150e6
.param on2k=1 on5k=0
.param vm=1 im=0 vr=0 ir=0
vdd vdd 0 dc 3.3
vsel2k sel2k 0 dc {3.3*on2k}
vsel5k sel5k 0 dc {3.3*on5k}

* main loop
vprobe tp_b tp_a dc 0 ac {vm}
iprobe 0 tp_b dc 0 ac {im}
rloadm tp_b 0 1k
gm1 0 m1 tp_b 0 1m
rm1 m1 0 1k
cm1 m1 0 {1/(6.283185307179586*1k*p1m)}
gm2 0 m2 m1 0 1m
rm2 m2 0 1k
cm2 m2 0 {1/(6.283185307179586*1k*p2m)}
em drvm 0 m2 0 {-a0m*1.1}
rom drvm tp_a 100

* replica loop
vprober tpr_b tpr_a dc 0 ac {vr}
iprober 0 tpr_b dc 0 ac {ir}
rloadr tpr_b 0 1k
gr1 0 r1 tpr_b 0 1m
rr1 r1 0 1k
cr1 r1 0 {1/(6.283185307179586*1k*p1r)}
gr2 0 r2 r1 0 1m
rr2 r2 0 1k
cr2 r2 0 {1/(6.283185307179586*1k*p2r)}
er drvr 0 r2 0 {-a0r*1.1}
ror drvr tpr_a 100

.control
set num_threads=1
set appendwrite
* main 2k
op
write loop.raw v(vdd) v(sel2k) v(sel5k)
ac dec 40 1e3 1e10
write loop.raw frequency v(tp_a) v(tp_b) i(vprobe)
alterparam vm=0
alterparam im=1
reset
ac dec 40 1e3 1e10
write loop.raw frequency v(tp_a) v(tp_b) i(vprobe)
* replica 2k
alterparam im=0
alterparam vr=1
reset
op
write loop.raw v(vdd) v(sel2k) v(sel5k)
ac dec 40 1e3 1e10
write loop.raw frequency v(tpr_a) v(tpr_b) i(vprober)
alterparam vr=0
alterparam ir=1
reset
ac dec 40 1e3 1e10
write loop.raw frequency v(tpr_a) v(tpr_b) i(vprober)
* main 5k
alterparam ir=0
alterparam vm=1
alterparam on2k=0
alterparam on5k=1
alterparam p2m=100e6
alterparam p2r=80e6
reset
op
write loop.raw v(vdd) v(sel2k) v(sel5k)
ac dec 40 1e3 1e10
write loop.raw frequency v(tp_a) v(tp_b) i(vprobe)
alterparam vm=0
alterparam im=1
reset
ac dec 40 1e3 1e10
write loop.raw frequency v(tp_a) v(tp_b) i(vprobe)
* replica 5k
alterparam im=0
alterparam vr=1
reset
op
write loop.raw v(vdd) v(sel2k) v(sel5k)
ac dec 40 1e3 1e10
write loop.raw frequency v(tpr_a) v(tpr_b) i(vprober)
alterparam vr=0
alterparam ir=1
reset
ac dec 40 1e3 1e10
write loop.raw frequency v(tpr_a) v(tpr_b) i(vprober)
.endc
.end
