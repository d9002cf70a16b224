# Crossings of the ranges

The corners of the sign-off pair slow MOS with slow passives and fast MOS with fast passives. The crossings below pair them otherwise, or put a low supply at the fast end, and were run once outside CI with `make crossings` (configuration `bench/crossings.toml`, benches op, ac, step and loop on the schematic, nominal devices, run on the commit that added this page). slow_cold was run beside them as the reference.

| Corner | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| ff_hot_low | ff | bcs | 3.0 V | 85 C |
| sf_cold_low | sf | typical | 3.0 V | -40 C |
| fs_cold_low | fs | typical | 3.0 V | -40 C |
| ss_bcs_hot | ss | bcs | 3.0 V | 85 C |
| ff_wcs_cold | ff | wcs | 3.6 V | -40 C |

## Results

| Figure | slow_cold | ff_hot_low | sf_cold_low | fs_cold_low | ss_bcs_hot | ff_wcs_cold | Limit |
|---|---|---|---|---|---|---|---|
| ratio | 2.4986 | 2.4947 | 2.4984 | 2.4985 | 2.4961 | 2.4985 | 2.425 to 2.575 |
| bw_2k (MHz) | 139.1 | 224.5 | 180.8 | 182.1 | 205.5 | 150.1 | at least 120 |
| bw_5k (MHz) | 140.6 | 234.4 | 183.1 | 186.4 | 217.6 | 143.4 | at least 120 |
| overshoot_2k (%) | 0.01 | 7.06 | 0.79 | 1.26 | 7.26 | 0.01 | at most 10 |
| overshoot_5k (%) | 0.00 | 7.68 | 0.08 | 0.56 | 9.22 | 0.00 | at most 10 |
| settle_2k (ns) | 5.15 | 5.32 | 3.54 | 4.92 | 5.84 | 5.14 | at most 15 |
| worst phase margin (deg) | 69.1 | 60.8 | 67.3 | 66.6 | 59.4 | 70.4 | at least 45 |
| least V_DS - V_DS,sat (mV) | 159 | 130 | 169 | 152 | 132 | 65 | at least 100 |

Every row holds at the crossings except the headroom at ff_wcs_cold. There the pmos mirror cascode (xpci in both halves) keeps only 65 mV above V_DS,sat. Its gate line vbpc is set by the drop of 25 uA across an rppd, which is highest with wcs resistors, while the fast, cold pmos devices have their lowest V_SG. The case is listed in `signoff/pending` until the cascode line tracks the mirror with a device in place of the resistor.

The overshoot at ss_bcs_hot (9.2 % at 5 kOhm) is the closest to its limit. Slow MOS give the lowest R_X, and fast passives the lowest R_F and C_Zf, so the 5 kOhm loop is least damped there (59.4 deg), as the design review expected in DR3.
