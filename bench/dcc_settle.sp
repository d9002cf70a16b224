* OFCC front end, acquisition of the average photocurrent

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=1 on5k=0 ondcc=1

* shunt of every node
* 1 TOhm stalled the power-up transient at slow_cold on a well diode of tia_top, so this bench raises it.
.options rshunt=1e15

* largest time step
* make proofs reruns the bench at the earlier 100 ns.
.param tmax=500n
.csparam tmax={tmax}

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref pwl(0 0 1u 50u)

* supplies, vdd and the reference ramped from 0
vsup vdd 0 pwl(0 0 1u {vdd})
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, 100 uA from the start (drive0 of 0.4), 250 uA from 300 us, 20 uA from 600 us
.param drive0=0.4
xpd in vpd drive photodiode ipk=250u
vdrive drive 0 pwl(0 {drive0} 300u {drive0} 300.1u 1 600u 1 600.1u 0.08)

* forward junction of the photodiode
* While the supply ramps, the fixture's current source alone would charge in toward the breakdown of the
* well junctions there (12.8 V at slow_cold), where the transient stalled. The other benches keep in
* below vpd, and this diode in their fixture broke the operating point of dcc_wcap at slow_cold.
dpdforward in vpd dphotodiode
.model dphotodiode d is=1e-14 n=1 cjo=0 $ capacitance in the fixture, reverse current under 0.1 nA at 85 C

.control
shell rm -f dcc_settle.raw
set appendwrite

* 2 kOhm, every node and vi from 0 V as the ramp means
tran 100n 900u 0 $&tmax uic
write dcc_settle.raw v(drive) v(outp) v(outn) v(vdd) v(sel2k) v(sel5k) v(dcc_en)

* 5 kOhm on the same sample
alterparam on2k=0
alterparam on5k=1
reset
tran 100n 900u 0 $&tmax uic
write dcc_settle.raw v(drive) v(outp) v(outn) v(vdd) v(sel2k) v(sel5k) v(dcc_en)
.endc
.end
