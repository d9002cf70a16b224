* OTA of the cancellation loop, transconductance over the input common mode

.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=1 vcm=1.3

* dcc block and the bias block that feeds vbn
* cd is held at 1.5 V, near X, so the cascode and the signal-strength mirror carry no current.
xdcc outp outn vi cd rssi dcc_en sel2k sel5k vbn vdd 0 vref dcc
vcd cd 0 1.5
xbias iref vref vbn vbp vbnc vbpc vdd 0 bias
ibias vdd iref 50u

* supplies
vsup vdd 0 {vdd}
vls vdd_ls 0 {vdd_ls}

* inputs at vcm with vdiff between them
vcommon common 0 {vcm}
vdiff diff 0 0
ep outp common diff 0 0.5
en outn common diff 0 -0.5

* output held at 1.2 V, i(vout) is the current that the OTA sources
vout vi 0 1.2

.control
set num_threads=1

* 5 kOhm, then 2 kOhm, inputs at 1.3, 1.65 and 2.0 V
foreach code 5k 2k
  if $code eq 2k
    alterparam on2k=1
    alterparam on5k=0
  end
  foreach common 1300 1650 2000
    alterparam vcm={$common}e-3
    reset
    dc vdiff -20m 20m 1m

    * slope and current at the middle point, where vdiff is 0
    let gm = deriv(i(vout))
    let gm_{$code}_{$common}_us = gm[20] * 1e6
    let vos_{$code}_{$common}_mv = -i(vout)[20] / gm[20] * 1e3
    print gm_{$code}_{$common}_us vos_{$code}_{$common}_mv
  end
end
.endc
.end
