# Moves of the locked rows

The first version's figures come from the clean-clone CI run of commit 92672e7. Two changes moved them: the wire loads of repair V1 at outn and outp, and the second version's sink pair at in and xr and OTA at each W (`doc/dcc_budgets.md` gives their capacitance per corner). Every row but the headroom row moved in some printed digit:

| Row | From (92672e7): tt, slow_cold, slow_hot, fast_hot | To (fda6b82) | Why |
|---|---|---|---|
| ratio | 2.498, 2.499, 2.497, 2.496 | 2.498, 2.499, 2.496, 2.496 | the loads at X and W, at the last digit |
| bw_2k (MHz) | 191.9, 144.3, 139.0, 249.3 | 192.1, 144.9, 139.4, 248.3 | the loads at W lift the response a little at the slow corners (V1 alone gave +0.4 to 0.5 MHz, `signoff run` on commit 856f9b1), and lower it at fast_hot |
| bw_5k (MHz) | 178.0, 136.3, 132.9, 228.4 | 178.2, 136.8, 133.2, 227.5 | the same |
| noise (nA) | 79.9, 68.7, 84.9, 88.8 | 80.0, 68.8, 85.1, 89.0 | the sink pair's capacitance at X, which raises the part of the input-referred noise that grows with frequency; V1 alone left the noise unchanged |
| settle_2k (ns) | 3.26, 5.16, 4.95, 4.71 | 4.49, 5.02, 4.82, 4.77 | at tt the overshoot rose from 0.85 to 1.13 %, past the 1 % band, so the settling time ends when the overshoot decays back into the band (4.47 ns after the edge) and no longer at the first entry (3.23 ns); elsewhere the loads |
| settle_5k (ns) | 4.90, 5.20, 4.79, 5.08 | 5.19, 5.03, 4.69, 5.16 | the same, with 1.28 to 1.61 % of overshoot at tt |
| overshoot_2k (%) | 0.85, 0.00, 0.00, 6.82 | 1.13, 0.03, 0.07, 7.23 | the loads at W and X; V1 alone gave 6.95 % at fast_hot |
| overshoot_5k (%) | 1.28, 0.00, 0.29, 7.31 | 1.61, 0.04, 0.54, 7.74 | the same; V1 alone gave 7.44 % at fast_hot |
| psrr (dB) | 51.8, 41.6, 40.1, 46.8 | 51.0, 41.2, 40.3, 45.7 | the 20 seeds draw a different mismatch once the netlist holds the dcc and sink devices (below) |
| offset (mV) | 18.0, 19.4, 18.3, 17.1 | 18.4, 18.8, 18.8, 17.4 | the same redraw: at slow_cold the offset of every sample changed (sample 7 from 19.4 to 9.9 mV, sample 10 from 4.0 to 18.8 mV) while the worst moved by 0.6 mV, in a run of the offset bench on commit 856f9b1 set beside this CI run |
| power (mW) | 4.54 | 4.55 | the OTA's bias, 4.2 uA with dcc_en low at 5 kOhm (14 uW, `doc/dcc_budgets.md`) |
| function (%) | 98.1, 97.5, 97.1, 96.1 | 98.0, 97.6, 97.2, 95.9 | the loads at X and W |
| stability (deg) | 66.9, 69.7, 68.0, 61.7 | 66.5, 69.4, 67.7, 61.3 | the loads at X and W; V1 alone gave 61.5 deg at fast_hot |
| thd (dBc) | -58.9, -41.3, -39.4, -62.2 | -58.9, -41.2, -39.4, -62.3 | the loads, at the last digit |
| model_bw (%) | 1.90, 1.87, 1.84, 2.70 | 1.61, 1.51, 1.60, 2.40 | the model bench characterises the OFCC inside the new tia_top, loads included; V1 alone gave 1.84, 1.71, 1.80 and 2.62 % |

The headroom row did not move. The loads at W are 13 and 12 fF of wire from V1 and 22 fF of OTA with its wire; those at in and xr are 13 to 15 and 12 to 13 fF of sink pair with its wire.


## From the second version's first cut to all four cells drawn

The figures come from the CI run of commit 85ddd14, run again on this machine beside the new one, and from the clean-clone CI run of commit c633b13. Between them the sink pair, the dcc block and the bias block were drawn and are simulated extracted, the copy unit moved into the sink row with its cascode, the wire loads between the cells were taken from the drawn floorplan, the PRBS7, step, thd, offset, dcc_settle and rssi benches were shortened as `doc/ci_time.md` shows, and every node got a 1000 TOhm shunt. The worst of 20 samples is given where the row takes samples.

| Row | 85ddd14: tt, slow_cold, slow_hot, fast_hot | c633b13 | Why |
|---|---|---|---|
| ratio | 2.498, 2.499, 2.496, 2.496 | 2.498, 2.499, 2.496, 2.496 | unchanged |
| bw_2k | 192.1, 144.9, 139.4, 248.3 | 192.7, 145.6, 140.1, 248.0 | the sink pair's larger capacitance at X and the drawn cells' loads at W |
| bw_5k | 178.2, 136.8, 133.2, 227.5 | 178.6, 137.5, 133.7, 227.2 | the same |
| noise | 80.0, 68.8, 85.1, 89.0 | 80.3, 69.0, 85.4, 89.2 | the sink pair's capacitance at X |
| settle_2k | 4.49, 5.02, 4.82, 4.77 | 4.72, 4.90, 4.71, 4.80 | the overshoot, which moves the end of settling |
| settle_5k | 5.19, 5.03, 4.69, 5.16 | 5.33, 4.90, 4.61, 5.19 | the same |
| overshoot_2k | 1.13, 0.03, 0.07, 7.23 | 1.39, 0.03, 0.14, 7.67 | about 27 fF of drawn sink pair and route at X against 13 to 15 fF before |
| overshoot_5k | 1.61, 0.04, 0.54, 7.74 | 1.90, 0.04, 0.72, 8.19 | the same |
| psrr | 50.9, 41.2, 40.3, 45.7 | 51.5, 41.9, 40.7, 46.2 | the samples drawn anew on the new netlist |
| offset | 18.4, 18.8, 18.8, 17.4 | 18.4, 19.2, 19.0, 17.2 | the same redraw |
| power | 4.55 | 4.56 | the level shift of the copy's cascode |
| thd | -58.9, -41.2, -39.4, -62.3 | -58.9, -41.3, -39.4, -62.3 |  |
| function | 98.0, 97.6, 97.2, 95.9 | 97.6, 97.7, 97.4, 95.6 | the loads at X and W |
| stability | 66.5, 69.4, 67.6, 61.3 | 66.3, 69.1, 67.4, 61.0 | the loads at X and W |
| model_bw | 1.61, 1.51, 1.60, 2.40 | 1.77, 1.76, 1.71, 2.31 | the model bench characterises the OFCC inside the new tia_top |
| dcc_range | 1000, 1000, 815, 1000 | 1000, 1000, 816, 1000 |  |
| dcc_hp | 22.9, 24.1, 18.7, 21.6 | 20.3, 20.8, 16.9, 19.5 | the OTA's drawn finger counts (6 to 8 %) and its extracted wiring |
| dcc_bw | 177.3, 135.6, 132.2, 226.7 | 178.1, 136.7, 132.9, 226.6 | the loads at X and W |
| dcc_eye | 98.1, 98.0, 97.7, 96.2 | 97.9, 98.2, 98.0, 96.2 | the loads and the 100 ps step |
| dcc_noise | 82.9, 71.6, 87.5, 91.9 | 83.0, 71.6, 87.7, 92.0 | the sink pair's capacitance at X |
| dcc_vos | 18.4, 18.8, 18.8, 17.4 | 18.4, 19.2, 19.0, 17.2 | the redraw of the samples |
| dcc_psrr | 47.1, 40.9, 40.2, 43.8 | 41.6, 41.8, 41.4, 38.8 | the supply coupled through the extracted dcc block's wiring (doc/design_failures.md) |
| dcc_settle | 40.0, 39.5, 47.9, 40.0 | 43.9, 44.2, 51.6, 43.0 | the lower gm of the drawn OTA |
| dcc_pm | 83.0, 82.9, 83.8, 82.9 | 81.3, 81.3, 82.3, 81.2 | the wiring on the OTA's mirror nodes |
| dcc_off | 0.0000, 0.0000, 0.0001, 0.0026 | 0.0006, 0.0004, 0.0007, 0.0038 |  |
| rssi_err | 8.76, 7.51, 7.47, 9.96 | 11.47, 10.78, 10.37, 11.96 | the redraw of the samples; the cascode removed the copy's systematic error |

## From all four cells drawn to the 2.4 kOhm R_zf

The figures come from the clean-clone CI runs of commits c633b13 and 61583a2, both with all four cells extracted. Between them R_zf went from 1.67 to 2.4 kOhm, which moves the zero of C_Zf from about 560 to 390 MHz and damps both loops more (`doc/design_failures.md`, Damping at the crossings), and dcc_settle gave its photodiode a forward junction. Rows not listed kept every printed digit: ratio, psrr, offset, power, dcc_range, dcc_hp, dcc_vos, dcc_psrr, dcc_settle, dcc_pm, dcc_off and rssi_err.

| Row | c633b13: tt, slow_cold, slow_hot, fast_hot | 61583a2 | Why |
|---|---|---|---|
| bw_2k | 192.7, 145.6, 140.1, 248.0 | 190.8, 142.0, 136.8, 250.3 | the lower zero damps the loops more, which lowers the bandwidth at the slow corners and raises it at fast_hot |
| bw_5k | 178.6, 137.5, 133.7, 227.2 | 176.6, 132.0, 129.6, 232.1 | the same |
| noise | 80.3, 69.0, 85.4, 89.2 | 80.4, 69.2, 85.6, 89.3 | the larger R_zf (0.11 nA at fast_hot in the ac and noise runs made while choosing it) |
| settle_2k | 4.72, 4.90, 4.71, 4.80 | 3.45, 5.65, 5.47, 4.60 | at tt the overshoot fell inside the 1 % band, so settling ends at the first entry; at the slow corners the slower rise |
| settle_5k | 5.33, 4.90, 4.61, 5.19 | 3.96, 6.29, 5.93, 4.77 | the same |
| overshoot_2k | 1.39, 0.03, 0.14, 7.67 | 0.12, 0.03, 0.03, 5.92 | the lower zero |
| overshoot_5k | 1.90, 0.04, 0.72, 8.19 | 0.04, 0.03, 0.04, 5.18 | the same |
| thd | -58.9, -41.3, -39.4, -62.3 | -58.9, -41.4, -39.5, -62.3 | at the last digit |
| function | 97.6, 97.7, 97.4, 95.6 | 97.9, 96.9, 96.3, 96.2 | the lower bandwidth at the slow corners and the lower overshoot at fast_hot |
| stability | 66.3, 69.1, 67.4, 61.0 | 68.8, 72.1, 70.2, 62.8 | the lower zero |
| model_bw | 1.77, 1.76, 1.71, 2.31 | 1.12, 1.04, 0.84, 1.64 | the model bench fits the C_Zf branch with the new R_zf |
| dcc_bw | 178.1, 136.7, 132.9, 226.6 | 175.7, 131.1, 128.9, 231.1 | as bw_5k |
| dcc_eye | 97.9, 98.2, 98.0, 96.2 | 98.4, 97.5, 96.9, 96.8 | as function |
| dcc_noise | 83.0, 71.6, 87.7, 92.0 | 83.1, 71.7, 87.9, 92.1 | as noise |
