* Bench photodiode
.subckt photodiode anode cathode drive params: ipk=20u cpd=0.5p iavg=0
gphoto cathode anode drive 0 {ipk} $ ipk per volt of drive, flows out of the anode pin
iaverage cathode anode dc {iavg} $ average photocurrent, also out of the anode pin
cjunction anode cathode {cpd} $ diode capacitance, fixed over corners
rleak anode cathode 100meg $ dark leakage

* forward junction
* Without it, light on an unpowered front end charges the anode toward the breakdown of the well
* junctions at in (12.8 V at slow_cold in dcc_settle's power-up), where the transient stalled.
dforward anode cathode dphotodiode
.model dphotodiode d is=1e-14 n=1 cjo=0 $ capacitance in cjunction, reverse current under 0.1 nA at 85 C
.ends photodiode
