* Bias block, supply ripple on the pmos bias lines

.include ../ip/tia_top.spice
.include ../ip/tia_core.spice
.include ../ip/ofcc.spice
.include ../ip/tia_fb.spice
.include ../ip/bias.spice
.include ../ip/dcc.spice
.include ../ip/sink.spice
.include photodiode.spice
.include limstage.spice
.include loads.spice

.param vdd=3.3 vdd_ls=3.3 vpd=3.3
.param on2k=0 on5k=1 ondcc=0

* front end with the bias block under test
xdut in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd 0 tia_top
ibias vdd iref 50u

* supplies, ripple on vdd alone
vsup vdd 0 {vdd} ac 1
vls vdd_ls 0 {vdd_ls}
vpdbias vpd 0 {vpd}

* dark photodiode
xpd in vpd drive photodiode
vdrive drive 0 0

.control
ac lin 1 10meg 10meg

* Take each line's gate drive relative to the ripple on vdd
let vbp_db = db((v(vdd) - v(xdut.vbp)) / v(vdd))
let vbpc_db = db((v(vdd) - v(xdut.vbpc)) / v(vdd))
let ripple_db = vbp_db
if vbpc_db > vbp_db
  let ripple_db = vbpc_db
end
print vbp_db vbpc_db ripple_db
.endc
.end
