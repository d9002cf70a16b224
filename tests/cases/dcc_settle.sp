* dcc_settle bench stand-in, residual output after power-up and two steps of the drive
* The drive holds 1 V from power-up, steps to 2.5 V at 300 us and to 0.2 V at
* 600 us. The residual res is piecewise linear after each event, with its times
* scaled by stretch, and ends at tail after the last one.
.param stretch=1 tail=0 on2k=1 on5k=0 enable=1
vdd vdd 0 dc 3.3
vsel2k sel2k 0 dc {3.3*on2k}
vsel5k sel5k 0 dc {3.3*on5k}
vdcc dcc_en 0 dc {3.3*enable}
vdrive drive 0 pwl(0 1 300u 1 300.5u 2.5 600u 2.5 600.5u 0.2)
vres res 0 pwl(
+ 0 0 {2u*stretch} -0.5 {102u*stretch} 0
+ 300u 0 {300u+1u*stretch} -0.3 {300u+40u*stretch} 0 {300u+60u*stretch} 0.06
+ {300u+80u*stretch} 0.02 {300u+100u*stretch} 0
+ 600u 0 {600u+1u*stretch} 0.2 {600u+101u*stretch} {tail}
+ )
ep outp 0 res 0 0.5
en outn 0 res 0 -0.5
.control
set num_threads=1
set appendwrite
tran 0.5u 900u 0 0.5u
write dcc_settle.raw time v(drive) v(outp) v(outn) v(vdd) v(sel2k) v(sel5k) v(dcc_en)
alterparam stretch=1.5
alterparam on2k=0
alterparam on5k=1
reset
tran 0.5u 900u 0 0.5u
write dcc_settle.raw time v(drive) v(outp) v(outn) v(vdd) v(sel2k) v(sel5k) v(dcc_en)
.endc
.end
