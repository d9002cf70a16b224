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
* The side gives 240 fF at the typical 1.5 fF/um2 and 40 aF/um of edge, rounded to the 5 nm grid.
xcc z ccplate cap_cmim w=12.595u l=12.595u $ 240 fF, near 1.1 C_Z for equal margin in both loops
xswcc ccplate ccen vss vss sg13_hv_nmos w=6u l=0.45u ng=1 $ 200 Ohm at slow_cold, zero above 3 GHz with 240 fF

.ends tia_fb
