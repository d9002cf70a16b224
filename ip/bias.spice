* OFCC bias
.subckt bias iref vref vbn vbp vbnc vbpc vdd vss
+ rcp=32.5u rcn=45.5u rvu=37u rvd=66.6u
* The rppd length defaults are what layout/bias.py draws, and must stay equal to it.
* Junction areas are left at 0, so the kit model computes them from w and ng.

* reference diode, cascoded
xdc iref iref vbn vss sg13_hv_nmos w=4u l=1u ng=1 $ weak diode, its gate biases the cascodes below
xdn vbn vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 $ two nmos units carry the 50 uA of iref

* pmos unit line
xsp1 ks1 vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 $ two nmos units, 50 uA
xcp1 vbp iref ks1 vss sg13_hv_nmos w=4u l=1u ng=1 $ cascode, matches xdc
xdp vbp vbp vdd vdd sg13_hv_pmos w=32u l=1u ng=8 $ two pmos units as the diode, 50 uA

* pmos cascode line
xsp2 vbpc vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 $ one nmos unit, 25 uA, no cascode for headroom at 3.0 V
* The diode runs at four times the cascode's current density, so the mirror V_SD follows the pmos overdrive
* and the cascode keeps its margin with fast, cold pmos and wcs resistors.
xdpc vbpc vbpc kpc vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ eighth of the mirror cascode at 25 uA, overdrive tracks the mirror
xrpc vdd kpc vss rppd w=0.5u l={rcp} b=0 $ adds the mirror's source drop and V_DS to the diode's overdrive

* nmos cascode line
xsn2 vbnc vbp vdd vdd sg13_hv_pmos w=16u l=1u ng=4 $ one pmos unit, 25 uA
* The diode runs at a higher current density than the cascode, so vbnc rises with the overdrive at fast_hot
* while the shorter resistor keeps the cascode out of triode at slow_cold.
xdnc vbnc vbnc knc vss sg13_hv_nmos w=1u l=0.45u ng=1 $ quarter of the mirror cascode at 25 uA, overdrive tracks the mirror
xrnc knc vss vss rppd w=0.5u l={rcn} b=0 $ drop that sets the nmos mirror V_DS with its source resistor

* Y reference from a follower replica
xvp pv pv vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2 $ copy of the pmos follower at its current density
xrv1 pv vref vss rppd w=0.5u l={rvu} b=0 $ upper part, shorter to set X near the window centre at slow_hot, ten 3.7 um segments
xrv2 vref qv vss rppd w=0.5u l={rvd} b=0 $ lower part, eighteen segments interleaved with the upper ones
xvn qv qv vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ copy of the nmos follower at its current density

* decoupling
* xsp2's output conductance turns supply ripple into a current through the 35 kOhm of xdpc and xrpc, so
* vbpc needs a larger cap than vbp to keep 10 MHz ripple under -30 dB. It then settles up to 190 ns later at power-up.
xcbp vbp vdd cap_cmim w=20u l=20u $ 0.6 pF holds vbp to vdd
xcbpc vbpc vdd cap_cmim w=30u l=30u $ 1.35 pF holds vbpc to vdd, where 0.6 pF let -27 dB through
xcbn vbn vss cap_cmim w=20u l=20u $ 0.6 pF
xcbnc vbnc vss cap_cmim w=20u l=20u $ 0.6 pF
xcv vref vss cap_cmim w=30u l=30u $ 1.35 pF, about 5 MHz with the divider

.ends bias
