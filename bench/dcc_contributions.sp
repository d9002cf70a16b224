* OFCC front end, noise contribution of every device with 20 uA cancelled

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=1 iavg=20u

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, 20 uA average (iavg), 1 A per volt of drive
xpd in vpd drive photodiode ipk=1 iavg={iavg}
vdrive drive 0 0 ac 1

.control
set num_threads=1
shell rm -f contributions.raw contributions.txt

* 5 kOhm
op
write contributions.raw v(vdd) v(sel2k) v(sel5k)
noise v(outp,outn) vdrive dec 40 1k 120meg 1
setplot noise2
print all > contributions.txt
.endc
.end
