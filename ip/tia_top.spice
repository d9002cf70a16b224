* TIA front end
.subckt tia_top in outn outp zcm zcr sel2k sel5k iref vpd vdd vss

* Cc follows the 2 kOhm select, because only that loop needs it.
* Each W is strapped to the head of its feedback string here.
xcore in xr outn outn outp outp zcm zcr sel2k sel5k sel2k vref vbn vbp vbnc vbpc vdd vss tia_core
xbias iref vref vbn vbp vbnc vbpc vdd vss bias

* replica photodiode
xdummy xr vpd cap_cmim w=18.2u l=18.2u $ 0.50 pF at typical, as the bench photodiode
xwxr xr vss cparasitic c=20f $ route from the dummy to the core

* well junctions at the ports
* Neither the PSP model nor the extraction holds the junction of a pmos well tied to a signal, so it is
* added here. Each size is the NWell that the pmosHV PCell draws for that device alone, until the drawn
* wells replace it.
xwellin in vss ddnwpsub w=10.9u l=6.24u $ PCell well of the main xp2, 17 fF at X
xwellxr xr vss ddnwpsub w=10.9u l=6.24u $ PCell well of the replica xp2
xwelloutn outn vss ddnwpsub w=20.26u l=6.24u $ PCell well of the main xbp2, 25 fF at W
xwelloutp outp vss ddnwpsub w=20.26u l=6.24u $ PCell well of the replica xbp2

.ends tia_top
