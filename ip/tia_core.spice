* TIA core
.subckt tia_core in xr outn fbn outp fbp zcm zcr sel2k sel5k ccen vref vbn vbp vbnc vbpc vdd vss

* W and the head of its feedback string are separate ports, joined in tia_top,
* so the loop bench can break each loop on the drawn core.

* main half, photodiode on x
xmain in vref zm outn zcm vdd vss vbn vbp vbnc vbpc ofcc
xfbmain in fbn zm sel2k sel5k ccen vdd vss tia_fb

* replica half, dummy capacitor on x
xreplica xr vref zr outp zcr vdd vss vbn vbp vbnc vbpc ofcc
xfbreplica xr fbp zr sel2k sel5k ccen vdd vss tia_fb

.ends tia_core
