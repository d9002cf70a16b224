* step bench stand-in, two-pole responses per edge
* The rising edge follows one RLC and the falling edge another, so a swapped
* edge shows in the per-edge figures.
.param rf=2k fn=100e6 on2k=1 on5k=0 width=50n
.param cap=1p ind={1/((6.283185307179586*fn)**2*cap)}
.param zrise=0.5 zfall=0.7
vdd vdd 0 dc 3.3
vsel2k sel2k 0 dc {3.3*on2k}
vsel5k sel5k 0 dc {3.3*on5k}
vdrive drive 0 pulse(0 1 10n 100p 100p {width} 200n)
erise ar 0 drive 0 {20u*rf}
rrise ar br {2*zrise*sqrt(ind/cap)}
lrise br cr {ind}
crise cr 0 {cap}
efall af 0 drive 0 {20u*rf}
rfall af bf {2*zfall*sqrt(ind/cap)}
lfall bf cf {ind}
cfall cf 0 {cap}
bpick y 0 v = v(drive) > 0.5 ? v(cr) : v(cf)
ep outp 0 y 0 0.5
en outn 0 y 0 -0.5
.control
set num_threads=1
set appendwrite
tran 10p 120n
write step.raw time v(drive) v(outp) v(outn) v(vdd) v(sel2k) v(sel5k)
alterparam rf=5k
alterparam fn=70e6
alterparam on2k=0
alterparam on5k=1
reset
tran 10p 120n
write step.raw time v(drive) v(outp) v(outn) v(vdd) v(sel2k) v(sel5k)
.endc
.end
