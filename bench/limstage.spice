* Bench limiting stage
.subckt limstage inp inn outp outn vdd_ls vss params: vcap_p=1e10 vcap_n=1e10
* MOS junction areas are left at 0, so the model computes them from w and ng

* AC coupling
* vcap_p and vcap_n are the initial voltages of the coupling caps (input minus ac node) and act only
* under tran uic. The default 1e10 means none, because cap_cmim treats ic above 1e9 as unset.
xcp inp ac_p cap_cmim w=36.46u l=36.46u ic={vcap_p} $ 2 pF, bottom plate on the ac side to keep it off the TIA output
xcn inn ac_n cap_cmim w=36.46u l=36.46u ic={vcap_n} $ 2 pF
xrp ac_p bias vss rppd w=0.5u l=1946u $ 1 MOhm, 2 us with the cap
xrn ac_n bias vss rppd w=0.5u l=1946u $ 1 MOhm
xwip inp vss cparasitic c=20f $ top plate wiring
xwin inn vss cparasitic c=20f $ top plate wiring
xbp ac_p vss cparasitic c=40f $ bottom plate to substrate
xbn ac_n vss cparasitic c=40f $ bottom plate to substrate

* Input bias at half of vdd_ls
xrb1 vdd_ls bias vss rppd w=1u l=193u $ 50 kOhm, same unit as the lower leg so the ratio is exact
xrb2 bias vss vss rppd w=1u l=193u $ 50 kOhm
xcb bias vss cap_cmim w=25.77u l=25.77u $ 1 pF decoupling

* Tail reference
xrref vdd_ls ref vss rppd w=1u l=92.6u $ 24 kOhm, about 95 uA at 3.3 V
xmref ref ref vss vss sg13_hv_nmos w=10u l=1u ng=2 $ long diode for mirror accuracy
xmt1 tail1 ref vss vss sg13_hv_nmos w=20u l=1u ng=4 $ 2x reference, about 190 uA
xmt2 tail2 ref vss vss sg13_hv_nmos w=20u l=1u ng=4 $ 2x reference, about 190 uA

* First stage
xm1p mid_n ac_p tail1 vss sg13_hv_nmos w=20u l=0.45u ng=4 $ short channel for speed, input load about 0.2 pF
xm1n mid_p ac_n tail1 vss sg13_hv_nmos w=20u l=0.45u ng=4 $ pair
xl1p vdd_ls mid_n vss rppd w=2u l=76.9u $ 10 kOhm, 1 V drop
xl1n vdd_ls mid_p vss rppd w=2u l=76.9u $ 10 kOhm

* Second stage
xm2p outn mid_p tail2 vss sg13_hv_nmos w=20u l=0.45u ng=4 $ same pair as the first stage
xm2n outp mid_n tail2 vss sg13_hv_nmos w=20u l=0.45u ng=4 $ pair
xl2p vdd_ls outn vss rppd w=2u l=38.3u $ 5 kOhm, 1 V single-ended swing
xl2n vdd_ls outp vss rppd w=2u l=38.3u $ 5 kOhm
xwop outp vss cparasitic c=10f $ output wiring
xwon outn vss cparasitic c=10f $ output wiring
.ends limstage
