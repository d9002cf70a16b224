* ac bench stand-in, single-pole transimpedance
.param rf=2k pole=100e6 on2k=1 on5k=0
vdd vdd 0 dc 3.3
vsel2k sel2k 0 dc {3.3*on2k}
vsel5k sel5k 0 dc {3.3*on5k}
iin 0 x dc 0 ac 1
rf x 0 {rf}
cf x 0 {1/(6.283185307179586*rf*pole)}
ep outp 0 x 0 0.5
en outn 0 x 0 -0.5
gzc 0 zc x 0 1e-6
vzcm zc 0 dc 0
.control
set num_threads=1
set appendwrite
op
write ac.raw v(vdd) v(sel2k) v(sel5k)
ac dec 50 1e3 1e10
write ac.raw frequency v(outp) v(outn) i(vzcm)
alterparam rf=5k
alterparam pole=150e6
alterparam on2k=0
alterparam on5k=1
reset
op
write ac.raw v(vdd) v(sel2k) v(sel5k)
ac dec 50 1e3 1e10
write ac.raw frequency v(outp) v(outn) i(vzcm)
.endc
.end
