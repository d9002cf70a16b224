* Photocurrent sink pair
.subckt sink x xr vi cd vss
* Junction areas are left at 0, so the kit model computes them from w and ng.

* sink units at x
* R_S is held by the capacitance at x, not by the headroom. The drain of an on unit sees its
* source node through its drain-to-source gain, which grows as V_DS falls toward V_DS,sat.
* At 1.5 times this resistor x sits 2.0 fF above xr at 250 uA, slow_hot, with 0.58 V of margin left.
xsink1 x vi sink1 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ 2.5 um long, so the copy unit's current moves little with the 0.3 V by which cd may stray from x; two 1 um fingers share one drain
xrsink1 sink1 vss vss rppd w=1u l=20u b=0 $ 5.2 kOhm, so R_S is 0.52 kOhm in all; 1 um wide for matching at 250 uA
xsink2 x vi sink2 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xsink1
xrsink2 sink2 vss vss rppd w=1u l=20u b=0 $ as xrsink1
xsink3 x vi sink3 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xsink1
xrsink3 sink3 vss vss rppd w=1u l=20u b=0 $ as xrsink1
xsink4 x vi sink4 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xsink1
xrsink4 sink4 vss vss rppd w=1u l=20u b=0 $ as xrsink1
xsink5 x vi sink5 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xsink1
xrsink5 sink5 vss vss rppd w=1u l=20u b=0 $ as xrsink1
xsink6 x vi sink6 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xsink1
xrsink6 sink6 vss vss rppd w=1u l=20u b=0 $ as xrsink1
xsink7 x vi sink7 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xsink1
xrsink7 sink7 vss vss rppd w=1u l=20u b=0 $ as xrsink1
xsink8 x vi sink8 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xsink1
xrsink8 sink8 vss vss rppd w=1u l=20u b=0 $ as xrsink1
xsink9 x vi sink9 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xsink1
xrsink9 sink9 vss vss rppd w=1u l=20u b=0 $ as xrsink1
xsink10 x vi sink10 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xsink1
xrsink10 sink10 vss vss rppd w=1u l=20u b=0 $ as xrsink1

* copy unit, a sink unit whose drain carries I_sink / 10 to the signal-strength mirror in dcc
* The cascode there holds cd near x, so the copy works at the drain voltage of the sink units.
xcopy cd vi copy vss sg13_hv_nmos w=2u l=2.5u ng=2 $ sized as xsink1, at the centre of the same row
xrcopy copy vss vss rppd w=1u l=20u b=0 $ as xrsink1, in the same array

* dummy units at xr
xdummy1 xr vss dummy1 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ a sink unit with its gate at vss, so xr carries the capacitance of x with the sink off
xrdummy1 dummy1 vss vss rppd w=1u l=20u b=0 $ as the sink unit
xdummy2 xr vss dummy2 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xdummy1
xrdummy2 dummy2 vss vss rppd w=1u l=20u b=0 $ as xrdummy1
xdummy3 xr vss dummy3 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xdummy1
xrdummy3 dummy3 vss vss rppd w=1u l=20u b=0 $ as xrdummy1
xdummy4 xr vss dummy4 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xdummy1
xrdummy4 dummy4 vss vss rppd w=1u l=20u b=0 $ as xrdummy1
xdummy5 xr vss dummy5 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xdummy1
xrdummy5 dummy5 vss vss rppd w=1u l=20u b=0 $ as xrdummy1
xdummy6 xr vss dummy6 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xdummy1
xrdummy6 dummy6 vss vss rppd w=1u l=20u b=0 $ as xrdummy1
xdummy7 xr vss dummy7 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xdummy1
xrdummy7 dummy7 vss vss rppd w=1u l=20u b=0 $ as xrdummy1
xdummy8 xr vss dummy8 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xdummy1
xrdummy8 dummy8 vss vss rppd w=1u l=20u b=0 $ as xrdummy1
xdummy9 xr vss dummy9 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xdummy1
xrdummy9 dummy9 vss vss rppd w=1u l=20u b=0 $ as xrdummy1
xdummy10 xr vss dummy10 vss sg13_hv_nmos w=2u l=2.5u ng=2 $ as xdummy1
xrdummy10 dummy10 vss vss rppd w=1u l=20u b=0 $ as xrdummy1

.ends sink
