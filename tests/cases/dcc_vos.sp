* dcc_vos and dcc_off bench stand-in, residual offset and the loop held off
* The outputs sit vos apart around 1.6 V. The state block stands in for vi and
* the rssi pin sources leak into its load.
.param vos=-12m vi0=0.4 iavg=0 leak=0 on2k=0 on5k=1 enable=1
.subckt state ref
vvi vi ref dc {vi0+4k*iavg}
.ends
vdd vdd 0 dc 3.3
vsel2k sel2k 0 dc {3.3*on2k}
vsel5k sel5k 0 dc {3.3*on5k}
vdcc dcc_en 0 dc {3.3*enable}
xdut 0 state
vp outp 0 dc {1.6+vos/2}
vn outn 0 dc {1.6-vos/2}
irssi 0 rssi dc {leak}
vrssi rssi load dc 0
rload load 0 20k
.control
set num_threads=1
set appendwrite
* 5k at 0 and 100 uA
op
write dcc_vos.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(outp) v(outn) v(xdut.vi)
alterparam iavg=100e-6
alterparam vos=7m
reset
op
write dcc_vos.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(outp) v(outn) v(xdut.vi)
* both selects low, loop held off
alterparam on5k=0
alterparam iavg=0
alterparam vi0=35m
alterparam leak=0.2u
reset
op
write dcc_off.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi) i(vrssi)
.endc
.end
