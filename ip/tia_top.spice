* TIA front end
.subckt tia_top in outn outp zcm zcr sel2k sel5k iref vpd vdd vss

* Cc follows the 2 kOhm select, because only that loop needs it.
* Each W is strapped to the head of its feedback string here.
xcore in xr outn outn outp outp zcm zcr sel2k sel5k sel2k vref vbn vbp vbnc vbpc vdd vss tia_core
xbias iref vref vbn vbp vbnc vbpc vdd vss bias

* replica photodiode
xdummy xr vpd cap_cmim w=18.2u l=18.2u $ 0.50 pF at typical, as the bench photodiode
xwxr xr vss cparasitic c=20f $ route from the dummy to the core

.ends tia_top
