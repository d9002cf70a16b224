* TIA front end
.subckt tia_top in outn outp zcm zcr sel2k sel5k iref vpd vdd vss

* Cc follows the 2 kOhm select, because only that loop needs it.
* Each W is strapped to the head of its feedback string here.
xcore in xr outn outn outp outp zcm zcr sel2k sel5k sel2k vref vbn vbp vbnc vbpc vdd vss tia_core
xbias iref vref vbn vbp vbnc vbpc vdd vss bias

* replica photodiode
xdummy xr vpd cap_cmim w=18.2u l=18.2u $ 0.50 pF at typical, as the bench photodiode
xwxr xr vss cparasitic c=20f $ route from the dummy to the core

* n-well junctions of the pmos whose wells are tied to X or W
* The extraction has no well capacitance, so the wells that layout/tia_core.py prints are added here.
* The follower wells (np, bp) lie inside tia_core and are left out.
xwellin1 in vss ddnwpsub w=7.52u l=6.24u $ X output pmos, main, one of its two wells
xwellin2 in vss ddnwpsub w=7.52u l=6.24u $ the other well
xwellxr1 xr vss ddnwpsub w=7.52u l=6.24u $ X output pmos, replica
xwellxr2 xr vss ddnwpsub w=7.52u l=6.24u $ the other well
xwelloutn outn vss ddnwpsub w=23.54u l=6.24u $ W output pmos, main
xwelloutp outp vss ddnwpsub w=23.54u l=6.24u $ W output pmos, replica

.ends tia_top
