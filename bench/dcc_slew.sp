* OFCC front end, slew of the integrating capacitor at full input

.include ../ip/tia_top.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=1 ramp=0 iavg=20u istep=230u

* front end
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref pwl(0 {50u * (1 - ramp)} 1u 50u)

* supplies, ramped from 0 for power-up
vsup vdd 0 pwl(0 {vdd * (1 - ramp)} 1u {vdd})
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* photodiode, iavg until 10 us, iavg + istep until 60 us, then iavg again
xpd in vpd drive photodiode ipk={istep} iavg={iavg}
vdrive drive 0 pwl(0 0 10u 0 10.1u 1 60u 1 60.1u 0)

.control
set num_threads=1

* steps between 20 and 250 uA at 5 kOhm and at 2 kOhm, from the settled loop
foreach code 5k 2k
  if $code eq 2k
    alterparam on2k=1
    alterparam on5k=0
  end
  reset
  save v(xdut.vi) v(outp) v(outn)
  tran 10n 110u 0 20n
  let rise = deriv(v(xdut.vi)) / 1e3
  let fall = -rise
  meas tran slew_up_{$code}_mv_us max rise from=10u to=60u
  meas tran slew_down_{$code}_mv_us max fall from=60u to=110u
end

* power-up at 100 uA with every node and vi from 0 V, 5 kOhm and 2 kOhm
alterparam ramp=1
alterparam iavg=100u
alterparam istep=0
foreach code 5k 2k
  if $code eq 5k
    alterparam on2k=0
    alterparam on5k=1
  else
    alterparam on2k=1
    alterparam on5k=0
  end
  reset
  save v(xdut.vi) v(outp) v(outn)
  tran 10n 60u 0 20n uic
  let rise = deriv(v(xdut.vi)) / 1e3
  meas tran slew_power_{$code}_mv_us max rise from=2u to=60u
end
.endc
.end
