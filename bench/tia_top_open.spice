* tia_top with its loops opened, written by bench/open_top.py from ip/tia_top.spice
.subckt tia_top_open in outn outp zcm zcr rssi sel2k sel5k dcc_en iref vpd vdd vss fbn fbp vi vis

* Cc follows the 2 kOhm select, because only that loop needs it.
* Each W is strapped to the head of its feedback string here.
xcore in xr outn fbn outp fbp zcm zcr sel2k sel5k sel2k vref vbn vbp vbnc vbpc vdd vss tia_core
xbias iref vref vbn vbp vbnc vbpc vdd vss bias

* replica photodiode
xdummy xr vpd cap_cmim w=18.2u l=18.2u $ 0.50 pF at typical, as the bench photodiode
xwxr xr vss cparasitic c=20f $ route from the dummy to the core

* floorplan
* The cells are placed in core coordinates: the sink row centred 2 um below the core, the dcc block
* centred 2 um below the sink row, and the bias block over the core's left end, its lower edge 19.5 um
* above the core's bias buses. Each route below is taken from the drawn ports' positions at 0.1 fF/um.

* wire loads of the straps and bias routes
* Each W leaves the core on the side of its own half, and the head of its string sits at the far end of
* the shared resistor row, so each strap crosses the core on Metal5. The straps add about 6 Ohm to both
* strings, which is left out.
xwstrapm outn vss cparasitic c=13f $ outn to fbn, 131 um
xwstrapr outp vss cparasitic c=12f $ outp to fbp, 119 um
xwvref vref vss cparasitic c=7f $ bias block down to the vref track over the input quads, 72 um
xwvbn vbn vss cparasitic c=2f $ bias block straight down to the core's bus, 21 um
xwvbp vbp vss cparasitic c=2f $ 22 um
xwvbnc vbnc vss cparasitic c=2f $ 21 um
xwvbpc vbpc vss cparasitic c=2f $ 20 um

* average photocurrent cancellation
xsink in xr vis cd vss sink
xdcc outp outn vi cd rssi dcc_en sel2k sel5k vbn vdd vss vref dcc
xwsinkin in vss cparasitic c=6f $ sink row up to the core's in track, 58 um
xwsinkxr xr vss cparasitic c=6f $ dummy units up to the xr track, the mirror image of in
xwdccn outn vss cparasitic c=11f $ outn out of the core's left end and down to the dcc input, 111 um
xwdccp outp vss cparasitic c=11f $ outp down the right end, the mirror image of outn
xwvi vi vss cparasitic c=7f $ sink gates down over dcc to its vi bus, 69 um
xwcd cd vss cparasitic c=10f $ copy drain down over dcc to the end of its cd bus, 103 um
xwdccbias vbn vss cparasitic c=20f $ bias bus down the core's left side to dcc, 200 um
xwdccvref vref vss cparasitic c=25f $ vref from the bias block down the core's left side to dcc, 247 um

* well junctions at the ports
* Neither the PSP model nor the extraction holds the junction of a pmos well tied to a signal, so it is
* added here. Each size is a well that layout/tia_core.py draws and prints; each xp2 is split over two.
xwellin1 in vss ddnwpsub w=7.52u l=6.24u $ drawn well of the main xp2, one of two, 14 fF at 1.65 V
xwellin2 in vss ddnwpsub w=7.52u l=6.24u $ the other one
xwellxr1 xr vss ddnwpsub w=7.52u l=6.24u $ drawn well of the replica xp2, one of two
xwellxr2 xr vss ddnwpsub w=7.52u l=6.24u $ the other one
xwelloutn outn vss ddnwpsub w=23.54u l=6.24u $ drawn well of the main xbp2, 28 fF at 1.65 V
xwelloutp outp vss ddnwpsub w=23.54u l=6.24u $ drawn well of the replica xbp2

.ends tia_top_open
