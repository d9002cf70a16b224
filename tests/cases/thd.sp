* thd bench stand-in, sine with known 2nd and 3rd harmonics
.param f0=10e6
vdd vdd 0 dc 3.3
vsel2k sel2k 0 dc 0
vsel5k sel5k 0 dc 3.3
vdrive drive 0 sin(0.5 0.5 {f0})
bwave y 0 v = 0.25*sin(2*pi*f0*time) + 2.5m*sin(4*pi*f0*time + 0.7) + 1.25m*cos(6*pi*f0*time)
ep outp 0 y 0 0.5
en outn 0 y 0 -0.5
.control
set num_threads=1
tran 0.2n 2.05u
set filetype=ascii
write thd.raw time v(drive) v(outp) v(outn) v(vdd) v(sel2k) v(sel5k)
.endc
.end
