* TIA feedback network
.subckt tia_fb x w z sel2k sel5k ccen vdd vss
* MOS junction areas are left at 0, so the model computes them from w and ng

* 2 kOhm string
xr2k1 w r2k1 vss rppd w=3u l=5.51u $ 500 Ohm unit with heads, 3 um wide for matching
xr2k2 r2k1 r2k2 vss rppd w=3u l=5.51u $ unit
xr2k3 r2k2 r2k3 vss rppd w=3u l=5.51u $ unit
xr2k4 r2k3 end2k vss rppd w=3u l=5.51u $ unit
xsw2k end2k sel2k x vss sg13_hv_nmos w=25u l=0.45u ng=5 $ 160 Ohm at slow_cold, 5 fingers against 2 in the 5k switch

* 5 kOhm string
xr5k1 w r5k1 vss rppd w=3u l=5.51u $ unit
xr5k2 r5k1 r5k2 vss rppd w=3u l=5.51u $ unit
xr5k3 r5k2 r5k3 vss rppd w=3u l=5.51u $ unit
xr5k4 r5k3 r5k4 vss rppd w=3u l=5.51u $ unit
xr5k5 r5k4 r5k5 vss rppd w=3u l=5.51u $ unit
xr5k6 r5k5 r5k6 vss rppd w=3u l=5.51u $ unit
xr5k7 r5k6 r5k7 vss rppd w=3u l=5.51u $ unit
xr5k8 r5k7 r5k8 vss rppd w=3u l=5.51u $ unit
xr5k9 r5k8 r5k9 vss rppd w=3u l=5.51u $ unit
xr5k10 r5k9 end5k vss rppd w=3u l=5.51u $ unit
xsw5k end5k sel5k x vss sg13_hv_nmos w=10u l=0.45u ng=2 $ exactly 2/5 of the 2k switch, so R_sw cancels in the ratio

* Z compensation
* R_cc gives Cc a zero of its own, so the 2 kOhm loop keeps about the phase margin of the 5 kOhm one once
* extraction loads Z, and Cc can be smaller for bandwidth at slow_hot.
xcc z ccplate cap_cmim w=11.5u l=11.5u $ 200 fF at typical, set with R_cc for the 2 kOhm loop on the extracted core
xrcc ccplate ccres vss rppd w=1u l=4.8u b=0 $ 1.25 kOhm, rppd like R_zf so the two zeros track the passives
xswcc ccres ccen vss vss sg13_hv_nmos w=6u l=0.45u ng=1 $ 200 Ohm at slow_cold, part of R_cc's zero

.ends tia_fb
