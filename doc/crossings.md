# Crossings of the ranges

The corners of the sign-off pair slow MOS with slow passives and fast MOS with fast passives. The crossings below pair them otherwise, or put a low supply at the fast end. They are defined once, in `bench/crossings.toml`, and `make crossings` runs them outside CI with nominal devices: ac, step and loop through `bench/outside_ci.toml`, which simulates whatever `signoff/tia.toml` gives for tia_core (the extracted core since it is drawn), and the op bench through `bench/outside_ci_schematic.toml`, which keeps the headroom row on the schematic because it probes devices by name.

| Corner | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| ff_hot_low | ff | bcs | 3.0 V | 85 C |
| sf_cold_low | sf | typical | 3.0 V | -40 C |
| fs_cold_low | fs | typical | 3.0 V | -40 C |
| ss_bcs_hot | ss | bcs | 3.0 V | 85 C |
| ff_wcs_cold | ff | wcs | 3.6 V | -40 C |

## Results on the schematic

The first run, on commit f6b5e74, found the project's headroom row missed at ff_wcs_cold (65 mV in the pmos mirror cascode xpci), and the pmos cascode line was changed as the design failure notes describe (Corner margins, second pass). The table below is the run of `make crossings` on commit aab4b97, with the degenerated pmos mirror and the well junctions at X and W, and the four corners of the sign-off beside the crossings.

| Figure | tt | slow_cold | slow_hot | fast_hot | ff_hot_low | sf_cold_low | fs_cold_low | ss_bcs_hot | ff_wcs_cold | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| ratio | 2.4978 | 2.4986 | 2.4966 | 2.4960 | 2.4951 | 2.4984 | 2.4985 | 2.4964 | 2.4984 | 2.425 to 2.575 |
| bw_2k (MHz) | 183.8 | 140.5 | 133.0 | 235.8 | 223.8 | 182.4 | 183.0 | 204.3 | 152.9 | at least 120 |
| bw_5k (MHz) | 190.7 | 143.3 | 140.0 | 246.6 | 234.1 | 186.2 | 188.8 | 216.7 | 147.7 | at least 120 |
| overshoot_2k (%) | 1.81 | 0.01 | 0.25 | 7.70 | 7.23 | 1.17 | 1.66 | 7.13 | 0.01 | at most 10 |
| overshoot_5k (%) | 1.25 | 0.00 | 0.07 | 8.12 | 8.00 | 0.44 | 1.05 | 9.19 | 0.00 | at most 10 |
| settle_2k (ns) | 5.27 | 4.92 | 4.93 | 5.10 | 5.34 | 4.81 | 5.21 | 5.85 | 4.89 | at most 15 |
| settle_5k (ns) | 4.50 | 5.14 | 4.67 | 4.75 | 5.01 | 3.41 | 4.31 | 5.49 | 5.55 | at most 15 |
| worst phase margin (deg) | 65.8 | 68.5 | 67.7 | 60.5 | 60.6 | 66.6 | 66.0 | 59.5 | 69.5 | at least 45 |
| least V_DS - V_DS,sat (mV) | 174 | 159 | 122 | 128 | 135 | 170 | 152 | 131 | 115 | at least 100 |

Every row holds at every crossing. The overshoot at ss_bcs_hot (9.2 % at 5 kOhm) is the closest to its limit. Slow MOS give the lowest R_X, and fast passives the lowest R_F and C_Zf, so the 5 kOhm loop is least damped there (59.5 deg), as DR3 of the design review expected. Without the well junctions it was 8.4 % (commit aaa39ea), and with the inner junctions as well it is 9.9 %, as the record of the well junctions shows. The least headroom is in the nmos mirror cascode xnci at ff_wcs_cold (115 mV) and in the X output nmos xn2 at slow_hot (122 mV), where the drop of the pmos source resistors is taken.

## Results on the extracted core

The table below is the run of `make crossings` on commit 745e9a4: ac, step and loop on the extracted core with the well junctions at X and W and with the compensation set again on the drawn core (R_cc in series with a 200 fF Cc, C_Zf of 10.6 um), and the op bench on the schematic of the same commit.

| Figure | tt | slow_cold | slow_hot | fast_hot | ff_hot_low | sf_cold_low | fs_cold_low | ss_bcs_hot | ff_wcs_cold | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| ratio | 2.4978 | 2.4985 | 2.4965 | 2.4958 | 2.4949 | 2.4983 | 2.4985 | 2.4964 | 2.4984 | 2.425 to 2.575 |
| bw_2k (MHz) | 191.9 | 144.3 | 139.0 | 249.3 | 236.8 | 188.8 | 189.7 | 216.8 | 152.9 | at least 120 |
| bw_5k (MHz) | 178.0 | 136.3 | 132.9 | 228.4 | 217.1 | 173.9 | 176.4 | 202.1 | 139.3 | at least 120 |
| overshoot_2k (%) | 0.85 | 0.00 | 0.00 | 6.82 | 6.58 | 0.27 | 0.72 | 7.22 | 0.00 | at most 10 |
| overshoot_5k (%) | 1.28 | 0.00 | 0.29 | 7.31 | 7.27 | 0.49 | 1.08 | 8.84 | 0.00 | at most 10 |
| settle_2k (ns) | 3.26 | 5.16 | 4.95 | 4.71 | 4.94 | 3.45 | 3.32 | 5.47 | 5.28 | at most 15 |
| settle_5k (ns) | 4.90 | 5.20 | 4.79 | 5.08 | 5.35 | 3.62 | 4.70 | 5.88 | 5.74 | at most 15 |
| worst phase margin (deg) | 66.9 | 69.7 | 68.0 | 61.7 | 61.7 | 68.1 | 67.2 | 60.2 | 72.3 | at least 45 |
| least V_DS - V_DS,sat (mV), schematic | 178 | 161 | 118 | 124 | 131 | 174 | 154 | 129 | 118 | at least 100 |

Every row holds at every crossing on the extracted core. The 5 kOhm overshoot at ss_bcs_hot (8.84 %) is the one figure past the architecture's margin of 8.5 %, which is judged at the four corners of the sign-off, and with the inner well junctions as well it is 9.56 % (`make wells`, same commit, in the record of the well junctions). The bandwidth is lowest at slow_hot, 132.9 MHz at 5 kOhm against the margin of 132 MHz, and it is the same C_Zf that sets both ends, so there is no room left to trade between them.

## The model at the crossings

`make model-crossings` runs the model bench of `signoff/tia.toml` at the five crossings (commit 2b897cd). Each run characterises the OFCC inside the extracted core at the crossing, fits the model and runs the transistors' ac and noise benches in the same command. The model's forms and fit bands were chosen at the four corners of the sign-off, and the crossings were run on them unchanged.

| Figure | ff_hot_low | sf_cold_low | fs_cold_low | ss_bcs_hot | ff_wcs_cold | Limit |
|---|---|---|---|---|---|---|
| bw_2k, model / extracted (MHz) | 230.3 / 236.8 | 185.4 / 188.8 | 186.3 / 189.7 | 211.5 / 216.8 | 151.1 / 152.9 | |
| bw_5k, model / extracted (MHz) | 213.1 / 217.1 | 171.3 / 173.9 | 173.6 / 176.4 | 197.7 / 202.1 | 136.9 / 139.3 | |
| bw_error_pct | 2.71 | 1.75 | 1.77 | 2.48 | 1.78 | at most 10 |
| noise, model / extracted (nA) | 90.0 / 88.3 | 71.2 / 70.4 | 71.2 / 70.3 | 88.7 / 87.0 | 71.1 / 70.4 | |

The row model_bw holds at every crossing, with the model 1.2 to 2.7 % under the transistors. The noise figures gate nothing.


## The cancellation loop at the crossings

`make dcc-crossings` runs every bench of the cancellation loop at the five crossings with nominal devices (no mismatch samples), through `bench/outside_ci.toml`, with all four cells extracted. The table is its run on commit 158c659, whose options skipped the direct Newton attempt at each operating point; dcc_range and rssi, whose sweeps that option could spoil, were run again without it on commit 72c26ef and gave the same figures. The dcc block's wiring around vi changed after that run, which moved dcc_psrr at fast_hot by about 1.5 dB.

| Figure | ff_hot_low | sf_cold_low | fs_cold_low | ss_bcs_hot | ff_wcs_cold | Limit |
|---|---|---|---|---|---|---|
| dcc_range, largest average current within 40 mV (uA) | 1000 | 1000 | 1000 | 880 | 1000 | at least 250 |
| dcc_hp, low corner at 20 and 250 uA (kHz) | 20.0 | 21.9 | 23.1 | 18.1 | 22.1 | at most 30 |
| dcc_bw, bandwidth at 100 uA (MHz) | 214.9 | 174.0 | 176.3 | 200.1 | 140.5 | at least 120 |
| dcc_eye, PRBS7 eye (%) | 95.8 | 98.4 | 98.2 | 94.5 | 97.8 | at least 50 |
| dcc_noise, input-referred noise at 20 uA (nA) | 91.6 | 73.5 | 73.5 | 90.2 | 73.4 | at most 100 |
| dcc_vos, nominal sample (mV) | 0.30 | 0.24 | 0.24 | 0.27 | 0.24 | at most 40 |
| dcc_psrr, nominal sample (dB) | 39.1 | 40.6 | 40.5 | 39.2 | 41.6 | at least 30 |
| dcc_settle (us) | 42.1 | 42.3 | 39.1 | 48.7 | 39.1 | at most 200 |
| dcc_pm (deg) | 81.0 | 80.7 | 80.3 | 81.6 | 80.6 | at least 60 |
| dcc_off (uA) | 0.0016 | 0.0000 | -0.0000 | 0.0003 | 0.0004 | at most 0.1 |
| rssi_err, nominal sample (%) | 0.48 | 0.42 | 0.45 | 0.63 | 0.27 | at most 10 |

Every row of the loop holds at every crossing. The least margins are the eye and the acquisition at ss_bcs_hot (94.5 % and 48.7 us) and the supply rejection at ff_hot_low (39.1 dB), all far from their limits.
