* OFCC front end, distortion at 10 MHz

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=0

* run length and largest time step
* make proofs reruns the bench at the earlier 0.1 ns.
.param tstop=1.2u tmax=0.25n
.csparam tstop={tstop}
.csparam tmax={tmax}

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, 100 uA peak-to-peak at 10 MHz
xpd in vpd drive photodiode ipk=100u
vdrive drive 0 sin(0.5 0.5 10meg 0 0 -90)

.control
shell rm -f thd.raw
set appendwrite

* 5 kOhm
tran 0.1n $&tstop 0 $&tmax
write thd.raw v(drive) v(outp) v(outn) v(vdd) v(sel2k) v(sel5k)
.endc
.end
