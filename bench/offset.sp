* OFCC front end, differential output offset

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=0

* run length and largest time step
* make proofs reruns the bench at the earlier 1 us and 1 ns.
.param tstop=0.6u tmax=5n
.csparam tstop={tstop}
.csparam tmax={tmax}

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref pwl(0 0 100n 50u)

* supplies, vdd and the reference ramped from 0
vsup vdd 0 pwl(0 0 100n {vdd})
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* dark photodiode
xpd in vpd drive photodiode
vdrive drive 0 0

.control
shell rm -f offset.raw
set appendwrite

* 5 kOhm, from a supply ramp
* uic starts every node at 0 V, as the ramp means. An operating point with vdd at 0 V
* converges only through ngspice's transient fallback.
tran 1n $&tstop 0 $&tmax uic
write offset.raw v(outp) v(outn) v(vdd) v(sel2k) v(sel5k)
.endc
.end
