* offset and power bench stand-in, supply load and a settling offset
vsup vdd 0 dc 3.3
rload vdd 0 330
vsel2k sel2k 0 dc 0
vsel5k sel5k 0 dc 3.3
ioffset 0 y pulse(0 24u 0 1n 1n 1 2)
rout y 0 500
cout y 0 2p
ep outp 0 y 0 0.5
en outn 0 y 0 -0.5
.control
set num_threads=1
tran 0.1n 100n
write offset.raw time v(outp) v(outn) v(vdd) v(sel2k) v(sel5k)
write power.raw time v(vdd) i(vsup) v(sel2k) v(sel5k)
.endc
.end
