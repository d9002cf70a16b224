* noise bench stand-in, resistor thermal noise
vdd vdd 0 dc 3.3
vsel2k sel2k 0 dc 0
vsel5k sel5k 0 dc 3.3
iin 0 x dc 0 ac 1
rf x 0 5k
ep outp 0 x 0 0.5
en outn 0 x 0 -0.5
.control
set num_threads=1
set appendwrite
op
write noise.raw v(vdd) v(sel2k) v(sel5k)
noise v(outp,outn) iin dec 20 100 1e9
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
