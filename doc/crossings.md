# Crossings of the ranges

The corners of the sign-off pair slow MOS with slow passives and fast MOS with fast passives. The crossings below pair them otherwise, or put a low supply at the fast end. They are defined once, in `bench/crossings.toml`, and `make crossings` runs them outside CI with nominal devices: ac, step and loop through `bench/outside_ci.toml`, which simulates the cells as `signoff/tia.toml` gives them (all four extracted since they are drawn), and the op bench through `bench/outside_ci_schematic.toml`, which keeps the headroom row on the schematic because it probes devices by name.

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

The table below is the run of `make crossings` on commit d2b4414: ac, step and loop with all four cells extracted and the well junctions at X and W, the compensation of the drawn core with R_zf of 2.4 kOhm, and the op bench on the schematic of the same commit.

| Figure | tt | slow_cold | slow_hot | fast_hot | ff_hot_low | sf_cold_low | fs_cold_low | ss_bcs_hot | ff_wcs_cold | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| ratio | 2.4978 | 2.4985 | 2.4965 | 2.4958 | 2.4949 | 2.4983 | 2.4985 | 2.4964 | 2.4984 | 2.425 to 2.575 |
| bw_2k (MHz) | 190.8 | 142.0 | 136.8 | 250.3 | 236.9 | 187.1 | 188.3 | 215.9 | 150.5 | at least 120 |
| bw_5k (MHz) | 176.6 | 132.0 | 129.6 | 232.1 | 219.5 | 171.1 | 174.2 | 203.1 | 133.9 | at least 120 |
| overshoot_2k (%) | 0.12 | 0.03 | 0.03 | 5.92 | 5.73 | 0.03 | 0.06 | 6.46 | 0.02 | at most 10 |
| overshoot_5k (%) | 0.04 | 0.03 | 0.04 | 5.18 | 5.25 | 0.04 | 0.04 | 6.98 | 0.02 | at most 10 |
| settle_2k (ns) | 3.45 | 5.65 | 5.47 | 4.60 | 4.85 | 3.80 | 3.53 | 5.43 | 5.66 | at most 15 |
| settle_5k (ns) | 3.96 | 6.29 | 5.93 | 4.77 | 5.08 | 4.58 | 4.08 | 5.73 | 6.49 | at most 15 |
| worst phase margin (deg) | 68.9 | 72.1 | 70.2 | 62.8 | 63.0 | 70.0 | 69.2 | 61.9 | 74.2 | at least 45 |
| least V_DS - V_DS,sat (mV), schematic | 178 | 161 | 119 | 124 | 131 | 174 | 154 | 128 | 118 | at least 100 |

Every row holds at every crossing. The step runs at the 50 ps of CI here, which reads up to 0.1 point of overshoot high. The 5 kOhm loop is least damped at ss_bcs_hot, where slow MOS raise R_X and fast passives raise the crossover: 6.98 % of overshoot, and 7.65 % with the n-well junctions of the inner nodes as well (`make wells` on the same commit, in the record of the well junctions). The bandwidth is lowest at slow_hot, 129.6 MHz at 5 kOhm. C_Zf sets that bandwidth, and R_zf the damping at ss_bcs_hot, at about a quarter of the bandwidth that C_Zf would cost for the same damping (ac runs on the extracted decks while R_zf was chosen, `doc/design_failures.md`).

## The model at the crossings

`make model-crossings` runs the model bench of `signoff/tia.toml` at the five crossings (commit d2b4414). Each run characterises the OFCC inside the extracted core at the crossing, fits the model and runs the transistors' ac and noise benches in the same command. The model's forms and fit bands were chosen at the four corners of the sign-off, and the crossings were run on them unchanged.

| Figure | ff_hot_low | sf_cold_low | fs_cold_low | ss_bcs_hot | ff_wcs_cold | Limit |
|---|---|---|---|---|---|---|
| bw_2k, model / extracted (MHz) | 235.0 / 236.9 | 187.6 / 187.1 | 188.6 / 188.3 | 212.8 / 215.9 | 151.9 / 150.5 | |
| bw_5k, model / extracted (MHz) | 220.9 / 219.5 | 172.3 / 171.1 | 175.5 / 174.2 | 202.5 / 203.1 | 133.0 / 133.9 | |
| bw_error_pct | 0.81 | 0.72 | 0.77 | 1.45 | 0.92 | at most 10 |
| noise, model / extracted (nA) | 90.0 / 88.8 | 71.1 / 70.8 | 71.0 / 70.7 | 88.8 / 87.6 | 71.0 / 70.9 | |

The row model_bw holds at every crossing, with the model within 1.5 % of the transistors. The noise figures gate nothing.


## The cancellation loop at the crossings

`make dcc-crossings` runs every bench of the cancellation loop at the five crossings with nominal devices (no mismatch samples), through `bench/outside_ci.toml`, with all four cells extracted. The table is its run on commit d2b4414.

| Figure | ff_hot_low | sf_cold_low | fs_cold_low | ss_bcs_hot | ff_wcs_cold | Limit |
|---|---|---|---|---|---|---|
| dcc_range, largest average current within 40 mV (uA) | 1000 | 1000 | 1000 | 880 | 1000 | at least 250 |
| dcc_hp, low corner at 20 and 250 uA (kHz) | 20.0 | 22.0 | 23.2 | 18.2 | 22.2 | at most 30 |
| dcc_bw, bandwidth at 100 uA (MHz) | 218.6 | 170.0 | 173.1 | 202.4 | 133.0 | at least 120 |
| dcc_eye, PRBS7 eye (%) | 96.4 | 98.5 | 98.6 | 95.3 | 97.1 | at least 50 |
| dcc_noise, input-referred noise at 20 uA (nA) | 91.7 | 73.6 | 73.6 | 90.3 | 73.5 | at most 100 |
| dcc_vos, nominal sample (mV) | 0.34 | 0.29 | 0.28 | 0.32 | 0.28 | at most 40 |
| dcc_psrr, nominal sample (dB) | 39.4 | 41.2 | 41.1 | 39.5 | 42.3 | at least 30 |
| dcc_settle (us) | 42.3 | 42.5 | 39.2 | 48.8 | 39.3 | at most 200 |
| dcc_pm (deg) | 81.1 | 80.9 | 80.5 | 81.7 | 80.7 | at least 60 |
| dcc_off (uA) | 0.0019 | 0.0005 | 0.0005 | 0.0007 | 0.0008 | at most 0.1 |
| rssi_err, nominal sample (%) | 0.49 | 0.42 | 0.45 | 0.63 | 0.28 | at most 10 |

Every row of the loop holds at every crossing. The least margins are the acquisition at ss_bcs_hot (48.8 us), the eye there (95.3 %) and the supply rejection at ff_hot_low (39.4 dB), all far from their limits.
