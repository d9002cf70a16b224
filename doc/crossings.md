# Crossings of the ranges

The corners of the sign-off pair slow MOS with slow passives and fast MOS with fast passives. The crossings below pair them otherwise, or put a low supply at the fast end, and were run once outside CI with `make crossings` (configuration `bench/outside_ci.toml`, benches op, ac, step and loop on the schematic with nominal devices, commit 0271f09).

| Corner | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| ff_hot_low | ff | bcs | 3.0 V | 85 C |
| sf_cold_low | sf | typical | 3.0 V | -40 C |
| fs_cold_low | fs | typical | 3.0 V | -40 C |
| ss_bcs_hot | ss | bcs | 3.0 V | 85 C |
| ff_wcs_cold | ff | wcs | 3.6 V | -40 C |

## Results

The first run found the project's headroom row missed at ff_wcs_cold (65 mV in the pmos mirror cascode xpci), and the pmos cascode line was changed as described in `doc/design_failures.md`. The table is the run after that change, with the four corners of the sign-off beside the crossings.

| Figure | tt | slow_cold | slow_hot | fast_hot | ff_hot_low | sf_cold_low | fs_cold_low | ss_bcs_hot | ff_wcs_cold | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| ratio | 2.4978 | 2.4986 | 2.4965 | 2.4958 | 2.4949 | 2.4984 | 2.4985 | 2.4963 | 2.4984 | 2.425 to 2.575 |
| bw_2k (MHz) | 183.1 | 139.2 | 132.7 | 236.5 | 224.3 | 180.9 | 182.2 | 205.3 | 150.2 | at least 120 |
| bw_5k (MHz) | 188.9 | 140.7 | 138.6 | 246.7 | 234.2 | 183.3 | 186.5 | 217.4 | 143.5 | at least 120 |
| overshoot_2k (%) | 1.44 | 0.01 | 0.10 | 7.37 | 6.94 | 0.80 | 1.27 | 7.09 | 0.01 | at most 10 |
| overshoot_5k (%) | 0.77 | 0.00 | 0.00 | 7.61 | 7.54 | 0.08 | 0.57 | 9.02 | 0.00 | at most 10 |
| settle_2k (ns) | 5.06 | 5.15 | 5.08 | 5.07 | 5.31 | 3.53 | 4.92 | 5.83 | 5.14 | at most 15 |
| worst phase margin (deg) | 66.3 | 69.1 | 68.2 | 60.9 | 61.0 | 67.2 | 66.6 | 59.6 | 70.4 | at least 45 |
| least V_DS - V_DS,sat (mV) | 176 | 159 | 129 | 129 | 143 | 201 | 152 | 132 | 116 | at least 100 |

Every row holds at every crossing. The overshoot at ss_bcs_hot (9.0 % at 5 kOhm) is the closest to its limit. Slow MOS give the lowest R_X, and fast passives the lowest R_F and C_Zf, so the 5 kOhm loop is least damped there (59.6 deg), as DR3 of the design review expected.
