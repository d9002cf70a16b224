* psrr bench stand-in, supply ripple with a known share at the output
* The selects follow vdd through a gain of 1 or 0, so they read high or low at DC and in the ac plot.
.param leak=0.01 on2k=1 on5k=0
vdd vdd 0 dc 3.3 ac 1
esel2k sel2k 0 vdd 0 {on2k}
esel5k sel5k 0 vdd 0 {on5k}
ep outp 0 vdd 0 {0.5+leak}
en outn 0 vdd 0 0.5
.control
set num_threads=1
set appendwrite
ac dec 10 1e3 1e9
write psrr.raw frequency v(outp) v(outn) v(vdd) v(sel2k) v(sel5k)
alterparam leak=0.02
alterparam on2k=0
alterparam on5k=1
reset
ac dec 10 1e3 1e9
write psrr.raw frequency v(outp) v(outn) v(vdd) v(sel2k) v(sel5k)
.endc
.end
