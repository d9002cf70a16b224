* TIA front end
.subckt tia_top in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd vss

* Cc follows the 2 kOhm select, because only that loop needs it.
* Each W is strapped to the head of its feedback string here.
xcore in xr outn outn outp outp zcm zcr sel2k sel5k sel2k vref vbn vbp vbnc vbpc vdd vss tia_core
xbias iref vref vbn vbp vbnc vbpc vdd vss bias

* replica photodiode
xdummy xr vpd cap_cmim w=18.2u l=18.2u $ 0.50 pF at typical, as the bench photodiode
xwxr xr vss cparasitic c=20f $ route from the dummy to the core

* wire loads of the straps and bias routes
* Each W leaves the core on the side of its own half, and the head of its string sits at the far end of
* the shared resistor row, so each strap crosses the core on Metal5. Lengths are from the drawn ports, at
* 0.1 fF/um. The straps add about 6 Ohm to both strings, which is left out.
xwstrapm outn vss cparasitic c=13f $ outn to fbn, 131 um
xwstrapr outp vss cparasitic c=12f $ outp to fbp, 119 um
xwvref vref vss cparasitic c=20f $ bias block to both Y inputs
xwvbn vbn vss cparasitic c=2f $ bias block above the core's top left corner, 20 um to the bus ports
xwvbp vbp vss cparasitic c=2f $ 20 um
xwvbnc vbnc vss cparasitic c=2f $ 20 um
xwvbpc vbpc vss cparasitic c=2f $ 20 um

* average photocurrent cancellation
* The sink pair sits below the core's input and the dcc block below the core's centre.
xsink in xr vi cd vss sink
xdcc outp outn vi cd rssi dcc_en sel2k sel5k vbn vdd vss dcc
xwsinkin in vss cparasitic c=4f $ sink to in, 42 um
xwsinkxr xr vss cparasitic c=4f $ dummy sink to xr, 42 um, as in
xwdccn outn vss cparasitic c=10f $ outn down the core's left side to the dcc inputs, 100 um
xwdccp outp vss cparasitic c=10f $ outp down the right side, as outn
xwvi vi vss cparasitic c=2f $ dcc to the sink gates, 20 um
xwcd cd vss cparasitic c=2f $ copy unit in the sink row to the mirror in dcc, 20 um
xwdccbias vbn vss cparasitic c=6f $ bias bus down the core's side, 60 um

* well junctions at the ports
* Neither the PSP model nor the extraction holds the junction of a pmos well tied to a signal, so it is
* added here. Each size is a well that layout/tia_core.py draws and prints; each xp2 is split over two.
xwellin1 in vss ddnwpsub w=7.52u l=6.24u $ drawn well of the main xp2, one of two, 14 fF at 1.65 V
xwellin2 in vss ddnwpsub w=7.52u l=6.24u $ the other one
xwellxr1 xr vss ddnwpsub w=7.52u l=6.24u $ drawn well of the replica xp2, one of two
xwellxr2 xr vss ddnwpsub w=7.52u l=6.24u $ the other one
xwelloutn outn vss ddnwpsub w=23.54u l=6.24u $ drawn well of the main xbp2, 28 fF at 1.65 V
xwelloutp outp vss ddnwpsub w=23.54u l=6.24u $ drawn well of the replica xbp2

.ends tia_top
