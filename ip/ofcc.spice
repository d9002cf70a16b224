* OFCC
.subckt ofcc x y z w zc vdd vss vbn vbp vbnc vbpc
* Junction areas are left at 0, so the kit model computes them from w and ng.

* input followers
xsp np vbp vdd vdd sg13_hv_pmos w=32u l=1u ng=8 $ two pmos units, 50 uA, long for low noise and low V_DS,sat
xp1 vss y np np sg13_hv_pmos w=20u l=0.4u ng=4 $ own well at np, sized with xn1 to set the X-stage 50 uA, fingers split evenly between two wells
xn1 vdd y nn vss sg13_hv_nmos w=8u l=0.45u ng=2 $ sized with xp1 to set the X-stage 50 uA
xsn nn vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 $ two nmos units, 50 uA

* X output pair
xn2 dp np x vss sg13_hv_nmos w=24u l=0.45u ng=6 $ moderate inversion for gm, so R_X stays under 700 Ohm
xp2 dn nn x x sg13_hv_pmos w=60u l=0.4u ng=12 $ well tied to X, no body effect, 3x nmos width for equal gm

* pmos mirror, input at dp
* The source resistors cut the mirror noise, but their drop lowers dp, which xn2 must absorb at slow_hot,
* and they slow the mirror pole. The least length gives back the phase that the degeneration costs.
xpmi kpi dp spi vdd sg13_hv_pmos w=9u l=0.4u ng=4 $ least length for the mirror pole, wider to pay back part of the drop
xrpi spi vdd vss rppd w=3u l=22u b=0 $ 1.9 kOhm degeneration, as long as the phase margin at fast_hot allows
xpci dp vbpc kpi vdd sg13_hv_pmos w=8u l=0.4u ng=4 $ wide cascode, small V_DS,sat
xpmo kpo dp spo vdd sg13_hv_pmos w=9u l=0.4u ng=4 $ Z leg, matches input
xrpo spo vdd vss rppd w=3u l=22u b=0 $ matches input degeneration
xpco z vbpc kpo vdd sg13_hv_pmos w=8u l=0.4u ng=4 $ matches input cascode
xpmc kpc dp spc vdd sg13_hv_pmos w=2.25u l=0.4u ng=1 $ quarter leg for zc, one finger of the mirror
xrpc spc vdd vss rppd w=0.5u l=14.86u b=0 $ four times the degeneration for the quarter leg
xpcc zc vbpc kpc vdd sg13_hv_pmos w=2u l=0.4u ng=1 $ quarter cascode

* nmos mirror, input at dn
* The source resistors cut the mirror noise and the threshold part of its mismatch by about 1.3.
* Their drop is paid back by the lower overdrive of the wider devices, so dn stays where xp2 needs it.
xnmi kni dn sni vss sg13_hv_nmos w=7.5u l=1u ng=4 $ 1 um long for offset at -40 C, W/L 7.5 keeps dn low
xrni sni vss vss rppd w=3u l=10.6u b=0 $ 0.93 kOhm degeneration, 3 um wide for matching
xnci dn vbnc kni vss sg13_hv_nmos w=4u l=0.45u ng=4 $ wide cascode, small V_DS,sat
xnmo kno dn sno vss sg13_hv_nmos w=7.5u l=1u ng=4 $ Z leg, matches input
xrno sno vss vss rppd w=3u l=10.6u b=0 $ matches input degeneration
xnco z vbnc kno vss sg13_hv_nmos w=4u l=0.45u ng=4 $ matches input cascode
xnmc knc dn snc vss sg13_hv_nmos w=1.875u l=1u ng=1 $ quarter leg for zc, one finger of the mirror
xrnc snc vss vss rppd w=0.5u l=6.93u b=0 $ four times the degeneration for the quarter leg
xncc zc vbnc knc vss sg13_hv_nmos w=1u l=0.45u ng=1 $ quarter cascode

* Z capacitor
* The series resistor puts a zero near 390 MHz, close to the X pole, which it partly cancels. The 5 kOhm loop
* is least damped with slow MOS and fast passives (ss_bcs_hot), where R_X is high and the crossover too.
* Its rppd and cap_cmim follow the corners of R_F and C_Zf, so the zero stays near a fixed multiple of the crossover.
xrzf z zf vss rppd w=0.7u l=6.38u b=0 $ 2.4 kOhm, sets the damping at ss_bcs_hot, 0.7 um wide so its length and plate via stay
xczf zf vss cap_cmim w=10.6u l=10.6u $ 170 fF, sets bw_5k at slow_hot on the extracted core

* W buffer followers
xsbp bp vbp vdd vdd sg13_hv_pmos w=64u l=1u ng=16 $ four pmos units, 100 uA
xbp1 vss z bp bp sg13_hv_pmos w=40u l=0.4u ng=10 $ twice xp1 at twice the current
xbn1 vdd z bn vss sg13_hv_nmos w=16u l=0.45u ng=4 $ twice xn1 at twice the current
xsbn bn vbn vss vss sg13_hv_nmos w=20u l=1u ng=4 $ four nmos units, 100 uA

* W output pair
xbn2 vdd bp w vss sg13_hv_nmos w=48u l=0.45u ng=12 $ twice xn2, about 100 uA quiescent
xbp2 vss bn w w sg13_hv_pmos w=120u l=0.4u ng=24 $ well tied to W, twice xp2

.ends ofcc
