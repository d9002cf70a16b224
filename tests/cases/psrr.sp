* psrr bench stand-in, supply ripple with a known share at the output
.param leak=0.01 on2k=1 on5k=0
vdd vdd 0 dc 3.3 ac 1
vsel2k sel2k 0 dc {3.3*on2k}
vsel5k sel5k 0 dc {3.3*on5k}
ep outp 0 vdd 0 {0.5+leak}
en outn 0 vdd 0 0.5
.control
set num_threads=1
set appendwrite
op
write psrr.raw v(vdd) v(sel2k) v(sel5k)
ac dec 10 1e3 1e9
write psrr.raw frequency v(outp) v(outn)
alterparam leak=0.02
alterparam on2k=0
alterparam on5k=1
reset
op
write psrr.raw v(vdd) v(sel2k) v(sel5k)
ac dec 10 1e3 1e9
write psrr.raw frequency v(outp) v(outn)
.endc
.end
