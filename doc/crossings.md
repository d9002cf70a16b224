# Crossings of the ranges

The corners of the sign-off pair slow MOS with slow passives and fast MOS with fast passives. The crossings below pair them otherwise, or put a low supply at the fast end. They are defined once, in `bench/crossings.toml`, and `make crossings` runs them outside CI on the schematic with nominal devices: ac, step and loop through `bench/outside_ci.toml`, and the op bench through `bench/outside_ci_headroom.toml`, which keeps the headroom row on the schematic.

| Corner | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| ff_hot_low | ff | bcs | 3.0 V | 85 C |
| sf_cold_low | sf | typical | 3.0 V | -40 C |
| fs_cold_low | fs | typical | 3.0 V | -40 C |
| ss_bcs_hot | ss | bcs | 3.0 V | 85 C |
| ff_wcs_cold | ff | wcs | 3.6 V | -40 C |

## Results

The first run, on commit f6b5e74, found the project's headroom row missed at ff_wcs_cold (65 mV in the pmos mirror cascode xpci), and the pmos cascode line was changed as the design failure notes describe (Corner margins, second pass). The table below is the run of `make crossings` on commit aaa39ea, after the pmos mirror was given its source degeneration, with the four corners of the sign-off beside the crossings.

| Figure | tt | slow_cold | slow_hot | fast_hot | ff_hot_low | sf_cold_low | fs_cold_low | ss_bcs_hot | ff_wcs_cold | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| ratio | 2.4978 | 2.4986 | 2.4966 | 2.4960 | 2.4951 | 2.4984 | 2.4985 | 2.4964 | 2.4984 | 2.425 to 2.575 |
| bw_2k (MHz) | 182.2 | 138.9 | 131.4 | 235.1 | 223.0 | 180.7 | 181.4 | 203.7 | 151.3 | at least 120 |
| bw_5k (MHz) | 188.8 | 141.4 | 138.1 | 246.0 | 233.4 | 184.0 | 186.8 | 216.4 | 145.7 | at least 120 |
| overshoot_2k (%) | 1.42 | 0.01 | 0.11 | 7.05 | 6.58 | 0.85 | 1.30 | 6.47 | 0.01 | at most 10 |
| overshoot_5k (%) | 0.79 | 0.00 | 0.00 | 7.36 | 7.22 | 0.14 | 0.65 | 8.37 | 0.00 | at most 10 |
| settle_2k (ns) | 5.06 | 5.09 | 5.09 | 5.07 | 5.30 | 3.51 | 4.98 | 5.80 | 5.03 | at most 15 |
| settle_5k (ns) | 3.29 | 5.34 | 4.89 | 4.70 | 4.95 | 3.54 | 3.34 | 5.44 | 5.65 | at most 15 |
| worst phase margin (deg) | 66.3 | 68.9 | 68.2 | 61.2 | 61.2 | 67.1 | 66.5 | 60.1 | 69.9 | at least 45 |
| least V_DS - V_DS,sat (mV) | 174 | 159 | 122 | 128 | 135 | 170 | 152 | 131 | 115 | at least 100 |

Every row holds at every crossing. The overshoot at ss_bcs_hot (8.4 % at 5 kOhm) is the closest to its limit. Slow MOS give the lowest R_X, and fast passives the lowest R_F and C_Zf, so the 5 kOhm loop is least damped there (60.1 deg), as DR3 of the design review expected. The least headroom is in the nmos mirror cascode xnci at ff_wcs_cold (115 mV) and in the X output nmos xn2 at slow_hot (122 mV), where the drop of the pmos source resistors is taken.
