* Bench photodiode
.subckt photodiode anode cathode drive params: ipk=20u cpd=0.5p iavg=0
gphoto cathode anode drive 0 {ipk} $ ipk per volt of drive, flows out of the anode pin
iaverage cathode anode dc {iavg} $ average photocurrent, also out of the anode pin
cjunction anode cathode {cpd} $ diode capacitance, fixed over corners
rleak anode cathode 100meg $ dark leakage
.ends photodiode
