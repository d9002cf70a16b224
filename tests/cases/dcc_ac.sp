* dcc_ac bench stand-in, band-pass transimpedance per setting and average current
* A unit AC current into rf gives x, a CR high-pass of corner fhp gives y and an
* RC low-pass of corner fbw gives the output, so outp - outn is
* rf s/(s + 2 pi fhp) / (1 + s/(2 pi fbw)). The state block stands in for vi.
.param rf=2k fhp=19e3 fbw=150e6 iavg=20e-6 on2k=1 on5k=0 enable=1
.subckt state ref
vvi vi ref dc {0.4+4k*iavg}
.ends
vdd vdd 0 dc 3.3
vsel2k sel2k 0 dc {3.3*on2k}
vsel5k sel5k 0 dc {3.3*on5k}
vdcc dcc_en 0 dc {3.3*enable}
xdut 0 state
iin 0 x dc 0 ac 1
rx x 0 {rf}
ex xb 0 x 0 1
chp xb y {1/(6.283185307179586*1k*fhp)}
rhp y 0 1k
ey yb 0 y 0 1
rbw yb z 1k
cbw z 0 {1/(6.283185307179586*1k*fbw)}
ep outp 0 z 0 0.5
en outn 0 z 0 -0.5
.control
set num_threads=1
set appendwrite
* 2k at 20, 100 and 250 uA
op
write dcc_ac.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi)
ac dec 50 100 1e9
write dcc_ac.raw frequency v(outp) v(outn)
alterparam iavg=100e-6
alterparam fhp=10e3
alterparam fbw=140e6
reset
op
write dcc_ac.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi)
ac dec 50 100 1e9
write dcc_ac.raw frequency v(outp) v(outn)
alterparam iavg=250e-6
alterparam fhp=6e3
alterparam fbw=130e6
reset
op
write dcc_ac.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi)
ac dec 50 100 1e9
write dcc_ac.raw frequency v(outp) v(outn)
* 5k at 20, 100 and 250 uA
alterparam rf=5k
alterparam on2k=0
alterparam on5k=1
alterparam iavg=20e-6
alterparam fhp=9e3
alterparam fbw=110e6
reset
op
write dcc_ac.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi)
ac dec 50 100 1e9
write dcc_ac.raw frequency v(outp) v(outn)
alterparam iavg=100e-6
alterparam fhp=22e3
alterparam fbw=100e6
reset
op
write dcc_ac.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi)
ac dec 50 100 1e9
write dcc_ac.raw frequency v(outp) v(outn)
alterparam iavg=250e-6
alterparam fhp=27e3
alterparam fbw=90e6
reset
op
write dcc_ac.raw v(vdd) v(sel2k) v(sel5k) v(dcc_en) v(xdut.vi)
ac dec 50 100 1e9
write dcc_ac.raw frequency v(outp) v(outn)
.endc
.end
