* TIA core
.subckt tia_core in xr outn outp zcm zcr sel2k sel5k ccen vref vbn vbp vbnc vbpc vdd vss

* main half, photodiode on x
xmain in vref zm outn zcm vdd vss vbn vbp vbnc vbpc ofcc
xfbmain in outn zm sel2k sel5k ccen vdd vss tia_fb

* replica half, dummy capacitor on x
xreplica xr vref zr outp zcr vdd vss vbn vbp vbnc vbpc ofcc
xfbreplica xr outp zr sel2k sel5k ccen vdd vss tia_fb

.ends tia_core
