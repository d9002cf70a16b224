* dcc_range and rssi bench stand-in, residual output and reported current over a dc sweep
* The drive stands for 100 uA per volt. The residual outp - outn is lead below
* the knee and grows by slope per volt above it. The rssi pin sources
* (gain I + offset) / 10, so its error against I is known.
.param lead=0.01 slope=0.2 knee=2 gain=0.97 offset=4e-6 on2k=1 on5k=0 enable=1
vdd vdd 0 dc 3.3
vsel2k sel2k 0 dc {3.3*on2k}
vsel5k sel5k 0 dc {3.3*on5k}
vdcc dcc_en 0 dc {3.3*enable}
vdrive drive 0 dc 0
bres res 0 v = lead + slope*max(0, v(drive)-knee)
ep outp 0 res 0 0.5
en outn 0 res 0 -0.5
brssi 0 rssi i = (gain*100e-6*v(drive) + offset)/10
vrssi rssi load dc 0
rload load 0 20k
.control
set num_threads=1
set appendwrite
* 2k
op
write dcc_range.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en)
write rssi.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en)
dc vdrive 0.1 3 0.02
write dcc_range.raw v(outp) v(outn)
write rssi.raw i(vrssi)
* 5k
alterparam lead=-0.0025
alterparam slope=-0.25
alterparam knee=2.2
alterparam gain=1.05
alterparam offset=-1e-6
alterparam on2k=0
alterparam on5k=1
reset
op
write dcc_range.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en)
write rssi.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en)
dc vdrive 0.1 3 0.02
write dcc_range.raw v(outp) v(outn)
write rssi.raw i(vrssi)
.endc
.end
