* Average photocurrent cancellation
.subckt dcc outp outn vi cd rssi dcc_en sel2k sel5k vbn vdd vss vref
* Junction areas are left at 0, so the kit model computes them from w and ng.
* Each ng is the finger count that layout/dcc.py draws for the common-centroid units. The long devices' 1 um
* fingers idle about 11 % below one 2 um finger, which lowers gm and f_hp by about 6 %.

* input isolation
xrisop outp inp vss rppd w=0.5u l=92u $ 48 kOhm, keeps the input devices' gate capacitance off W above a few MHz
xrison outn inn vss rppd w=0.5u l=92u $ matches the other input

* transconductor, side driven up by outp
* Each side is a follower and a long device that share a source. The follower carries the whole bias current
* and the long device idles at about a 140th of it, so the output stays linear to about 0.4 V of input and
* can still deliver the full bias current.
xfn vdd inn sn vss sg13_hv_nmos w=28u l=2u ng=4 $ follower of outn, W/L 140 times that of xgp
xgp dp inp sn vss sg13_hv_nmos w=2u l=20u ng=2 $ about 16 nA idle, 40 um2 for about 1 mV of offset
xbn sn vbn vss vss sg13_hv_nmos w=2u l=5u ng=2 $ 2 uA, the largest output, at most 200 mV/us into C_I; 1 uA left the step down at 52 mV/us at slow_hot
xbnk sn vbn kn vss sg13_hv_nmos w=6u l=5u ng=2 $ 6 uA more at 2 kOhm, so gm follows 1/R_F and f_hp stays put
xkn kn sel2k vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ switch of the added bias, small drop

* transconductor, side driven up by outn
xfp vdd inp sp vss sg13_hv_nmos w=28u l=2u ng=4 $ follower of outp, matches xfn
xgn dn inn sp vss sg13_hv_nmos w=2u l=20u ng=2 $ matches xgp
xbp sp vbn vss vss sg13_hv_nmos w=2u l=5u ng=2 $ matches xbn
xbpk sp vbn kp vss sg13_hv_nmos w=6u l=5u ng=2 $ matches xbnk
xkp kp sel2k vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ matches xkn

* output mirrors, long for matching at 16 nA
xmp dp dp vdd vdd sg13_hv_pmos w=4u l=10u ng=2 $ diode of the up current
xmpo vi dp vdd vdd sg13_hv_pmos w=4u l=10u ng=2 $ sources into vi
xmn dn dn vdd vdd sg13_hv_pmos w=4u l=10u ng=2 $ diode of the down current
xmno dr dn vdd vdd sg13_hv_pmos w=4u l=10u ng=2 $ turns the down current
xmr dr dr vss vss sg13_hv_nmos w=4u l=10u ng=2 $ diode of the turned current
xmro vi dr vss vss sg13_hv_nmos w=4u l=10u ng=2 $ sinks from vi

* integrating capacitor, two plates because one MIM device is limited to 5625 um2
xci1 vi vss cap_cmim w=57.735u l=57.735u $ 5.0 pF, with the other 10 pF, f_hp near 7 kHz at 5 kOhm and 20 uA
xci2 vi vss cap_cmim w=57.735u l=57.735u $ the other 5.0 pF

* clamp, on unless dcc_en and a select are high
* Both selects low leave the OFCC open, and the loop around it would cross over near 2 MHz with about 20 deg.
xcln1 clamp dcc_en cln vss sg13_hv_nmos w=1u l=0.45u ng=1 $ least size, static gate
xcln2 cln sel2k vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ least size
xcln3 cln sel5k vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ least size
xclp1 clamp dcc_en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ least size
xclp2 clamp sel2k clp vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ least size
xclp3 clp sel5k vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ least size
xclamp vi clamp vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ holds vi within a few mV of vss against the largest output, 8 uA at 2 kOhm

* signal-strength mirror
* The cascode holds the copy's drain cd near X, so the copy unit sees the drain voltage of the sink units.
* Its gate sits a pmos V_SG above vref, as X sits a pmos V_SG above vref less an nmos V_GS in the core.
xshift vss vref vcasc vcasc sg13_hv_pmos w=8u l=1u ng=1 $ level shift in a well of its own, as the core's input follower
xrshift1 vdd shift1 vss rppd w=0.5u l=92u b=0 $ 144 kOhm in three units, 3 to 6 uA of shift current over the corners
xrshift2 shift1 shift2 vss rppd w=0.5u l=92u b=0 $ as xrshift1
xrshift3 shift2 vcasc vss rppd w=0.5u l=92u b=0 $ as xrshift1
xcascode dg vcasc cd vss sg13_hv_nmos w=4u l=1u ng=1 $ holds cd within 0.3 V under X at 250 uA, 3.0 V, with 140 mV of margin left
xdiode dg dg ds vdd sg13_hv_pmos w=96u l=10u ng=8 $ W/L 9.6, so its V_SG leaves the cascode room at 3.0 V; 10 um long for output resistance and matching
xrdiode vdd ds vss rppd w=1u l=20u b=0 $ the sink's 5.2 kOhm unit, 0.13 V at 25 uA
xoutput rssi dg os vdd sg13_hv_pmos w=96u l=10u ng=8 $ sources I_sink / 10 out of rssi, matches xdiode
xroutput vdd os vss rppd w=1u l=20u b=0 $ matches xrdiode
.ends dcc
