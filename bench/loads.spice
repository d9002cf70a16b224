* Front-end loads

* gain pins, tied to vdd or vss through a 1 kOhm driver
rsel2kup vdd sel2k {1k + (1 - on2k) * 1T}
rsel2kdown sel2k 0 {1k + on2k * 1T}
rsel5kup vdd sel5k {1k + (1 - on5k) * 1T}
rsel5kdown sel5k 0 {1k + on5k * 1T}

* cancellation enable, driven as the selects
rdccenup vdd dcc_en {1k + (1 - ondcc) * 1T}
rdccendown dcc_en 0 {1k + ondcc * 1T}

* signal-strength output, 20 kOhm to vss through a current probe
vrssi rssi rssiload 0
xrrssi rssiload 0 0 rppd w=1u l=76.9u $ 20 kOhm

* Z-copy outputs, 10 kOhm to a quiet 1.5 V
vzcm zcm zcmload 0
xrzcm zcmload zcquiet 0 rppd w=1u l=38.2u $ 10 kOhm
vzcr zcr zcrload 0
xrzcr zcrload zcquiet 0 rppd w=1u l=38.2u $ 10 kOhm
vzcquiet zcquiet 0 1.5

* limiting stage on both outputs
* The coupling caps start unset. The function bench presets them through precharge_p and precharge_n.
.param precharge_p=1e10 precharge_n=1e10
xls outp outn lop lon vdd_ls 0 limstage vcap_p={precharge_p} vcap_n={precharge_n}
