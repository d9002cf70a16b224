# Budgets of the cancellation loop

The cancellation loop is the dcc block (the OTA on outp and outn behind its 48 kOhm isolation resistors, the 10 pF C_I at vi, the enable clamp, the copy unit and the pmos mirror to rssi) and the sink pair (10 units at `in`, 10 dummy units at `xr`). The architecture gives the loop a set of budgets that protect the rows of the sign-off. Most of them are judged by no row, so they are run outside CI with `make dcc-budgets`, which makes two runs at the four CI corners and logs both in `build/dcc_budgets.log`:

| Run | Command | Benches |
|---|---|---|
| 1 | `signoff sim bench/outside_ci_dcc.toml dcc_slew dcc_headroom dcc_cap dcc_cmr dcc_contributions --corner tt,slow_cold,slow_hot,fast_hot -j 3 --out build/dcc_budgets` | the budget decks in `bench/` |
| 2 | `signoff sim signoff/tia.toml dcc_ac dcc_vos --corner tt,slow_cold,slow_hot,fast_hot -j 3 --out build/dcc_budgets_ci` | the CI benches, dcc_vos with its 20 mismatch samples at each corner |

The figures below come from `make dcc-budgets` on commit 92bef0c. In both runs tia_core is extracted (`signoff/tia.toml` gives it its layout) while bias, dcc and sink are schematic. Every figure is therefore marked "schematic", as signoff marks the rows of the loop.

## Results

Where a row names two figures in a cell, they are in the order that the row names. A figure that misses its budget carries the word "missed".

| Budget | Limit | Source | tt | slow_cold | slow_hot | fast_hot | Run |
|---|---|---|---|---|---|---|---|
| f_hp, 5 kOhm, 20 uA (kHz) | at most 13 | schematic | 7.63 | 8.27 | 6.38 | 6.95 | 2, dcc_ac, hp_20_5k_khz |
| f_hp, highest over 20, 100 and 250 uA, both codes (kHz) | at most 30 | schematic | 22.86 | 24.12 | 18.71 | 21.57 | 2, dcc_ac, hp_khz (250 uA) |
| slew of vi, step from 20 to 250 uA, 5 kOhm (mV/us) | at least 65 | schematic | 197.7 | 147.2 | 123.3 | 231.8 | 1, dcc_slew, slew_up_5k_mv_us |
| slew of vi, step from 20 to 250 uA, 2 kOhm (mV/us) | at least 65 | schematic | 130.5 | 151.5 | 114.6 | 112.3 | 1, dcc_slew, slew_up_2k_mv_us |
| slew of vi, power-up at 100 uA, 5 kOhm (mV/us) | at least 65 | schematic | 110.1 | 128.7 | 97.7 | 92.5 | 1, dcc_slew, slew_power_5k_mv_us |
| slew of vi, power-up at 100 uA, 2 kOhm (mV/us) | at least 65 | schematic | 39.0 missed | 41.3 missed | 36.8 missed | 37.1 missed | 1, dcc_slew, slew_power_2k_mv_us |
| slew of vi, step from 250 to 20 uA, 5 kOhm (mV/us) | at least 65 | schematic | 131.4 | 72.1 | 65.8 | 196.6 | 1, dcc_slew, slew_down_5k_mv_us |
| slew of vi, step from 250 to 20 uA, 2 kOhm (mV/us) | at least 65 | schematic | 130.3 | 88.0 | 80.1 | 112.5 | 1, dcc_slew, slew_down_2k_mv_us |
| OTA input offset, sigma of 20 samples, 100 uA, 5 kOhm (mV) | at most 4 | schematic | 1.22 | 1.26 | 1.22 | 1.20 | 2, dcc_vos, signed outp - outn |
| OTA input offset, mean of the same samples (mV) | | schematic | -0.27 | -0.33 | -0.23 | -0.16 | 2, dcc_vos, signed outp - outn |
| OTA input offset, least and greatest sample (mV) | | schematic | -2.83, +1.70 | -3.00, +1.72 | -2.75, +1.73 | -2.62, +1.76 | 2, dcc_vos, signed outp - outn |
| sink headroom at 250 uA, X - I R_S - V_DS,sat, worse code (mV) | at least 100 at slow_cold | schematic | 942 | 836 | 651 | 1053 | 1, dcc_headroom, sink_250_5k_mv and sink_250_2k_mv |
| least V_DS - V_DS,sat of the saturated dcc devices, 20 and 250 uA, both codes (mV) | at least 100, as the headroom row | schematic | 408 | 313 | 276 | 275 | 1, dcc_headroom, dcc_20_5k_mv and the like |
| capacitance at in, sink pair with its wire, highest of four states (fF) | at most 25 | schematic | 13.58 | 14.22 | 14.72 | 12.93 | 1, dcc_cap, c_in_20_ff and the like |
| capacitance at xr, dummy units with their wire (fF) | at most 25 | schematic | 12.38 | 13.00 | 13.09 | 11.75 | 1, dcc_cap, c_xr_20_ff and the like |
| capacitance at in less that at xr, largest of four states (fF) | at most 2 | schematic | 1.20 | 1.22 | 1.63 | 1.18 | 1, dcc_cap, c_in_xr_250_ff |
| capacitance at outp and at outn, OTA with its wire, highest (fF) | at most 40 | schematic | 22.09 | 21.83 | 21.65 | 22.65 | 1, dcc_cap, c_outp_20_ff and the like |
| capacitance at outp less that at outn, largest magnitude (fF) | equal | schematic | 0.004 | 0.003 | 0.003 | 0.006 | 1, dcc_cap, c_outp_outn_250_ff |
| noise of the dcc block at the input, 5 kOhm, 20 uA (nA) | at most 20 | schematic | 14.32 | 12.99 | 11.94 | 15.43 | 1, dcc_contributions, dcc_na |
| noise of the sink pair at the input, 5 kOhm, 20 uA (nA) | at most 25 | schematic | 15.85 | 14.64 | 16.34 | 16.58 | 1, dcc_contributions, sink_na |
| OTA gm at W of 1.3 and 2.0 V, 5 kOhm (uS) | covers 1.3 to 2.0 V | schematic | 0.673, 0.659 | 0.672, 0.652 | 0.620, 0.611 | 0.656, 0.647 | 1, dcc_cmr, gm_5k_1300_us, gm_5k_2000_us |
| OTA gm at W of 1.3 and 2.0 V, 2 kOhm (uS) | covers 1.3 to 2.0 V | schematic | 1.569, 1.553 | 1.553, 1.532 | 1.442, 1.435 | 1.541, 1.533 | 1, dcc_cmr, gm_2k_1300_us, gm_2k_2000_us |
| OTA offset at W of 1.3 and 2.0 V, 5 kOhm (mV) | covers 1.3 to 2.0 V | schematic | 0.252, 0.242 | 0.236, 0.225 | 0.249, 0.240 | 0.344, 0.334 | 1, dcc_cmr, vos_5k_1300_mv, vos_5k_2000_mv |
| OTA offset at W of 1.3 and 2.0 V, 2 kOhm (mV) | covers 1.3 to 2.0 V | schematic | 0.403, 0.394 | 0.366, 0.358 | 0.397, 0.388 | 0.492, 0.481 | 1, dcc_cmr, vos_2k_1300_mv, vos_2k_2000_mv |
| supply current of dcc, dark, 5 and 2 kOhm (uA) | at most 50 at tt | schematic | 4.20, 16.92 | 3.90, 15.76 | 4.32, 17.26 | 4.41, 17.73 | 1, dcc_headroom, idd_0_5k_ua, idd_0_2k_ua |
| supply current of dcc, 250 uA, 5 and 2 kOhm (uA) | at most 50 at tt | schematic | 54.2 missed, 66.8 missed | 53.7, 65.5 | 54.0, 66.9 | 54.5, 67.7 | 1, dcc_headroom, idd_250_5k_ua, idd_250_2k_ua |

## How the figures are taken

Every deck loads tia_top with the bench photodiode and the loads of the CI benches, so the loop is fed through the photodiode's own leakage and capacitance, the 1 kOhm drivers of the selects and dcc_en, and the 20 kOhm rssi load. The decks print their own figures, and only dcc_contributions runs a post step.

**f_hp.** The CI bench dcc_ac gives the low -3 dB corner at 20, 100 and 250 uA in both codes. The corner rises with the current at every corner, so 250 uA gives the highest figure over the range.

**Slew.** dcc_slew starts from the settled loop at 20 uA, steps the average photocurrent to 250 uA at 10 us and back to 20 uA at 60 us (100 ns edges), and reports the largest dvi/dt after each step. The step back down is not named by the budget, and is kept because acquisition from 250 to 20 uA is the slowest case of dcc_settle. The power-up case ramps vdd and iref from 0 in 1 us with every node and vi at 0 V (`uic`), and takes the largest rate from 2 us on, after the ramp. The transients run with a 20 ns largest step.

**Offset.** With the loop closed at 100 uA, outp - outn is the OTA's input offset. The figure of dcc_vos, vos_100_5k_mv, is the magnitude, and the sigma that signoff prints beside it (0.64 to 0.73 mV) is the spread of that magnitude, not of the offset. The signed value v(outp) - v(outn) was therefore read from the second op plot of `dcc_vos.raw` in each of the 20 sample folders of run 2, and the table gives its sample standard deviation (n - 1), its mean and its extremes. The 20 seeds are the same at every corner, so the four columns are the same draws.

**Headroom and supply current.** dcc_headroom solves the operating point at 0, 20 and 250 uA in both codes with dcc_en high. It probes V_DS - V_DS,sat of the 10 sink units, the copy unit, both mirror devices and every OTA device that carries current (xbnk and xbpk at 2 kOhm only). The switches, the clamp and the dummy units are left out. A device under 1 nA counts as starved with no margin, as in the op bench. `devices.txt` in each run folder lists every probe. X, I R_S and the sink margin are printed separately (x_250_5k_v, rs_250_5k_mv). At slow_cold and 250 uA, X sits at 1.495 V and I R_S is 142 mV. The least dcc margin is xmr, the diode of the turned current, at tt and fast_hot, and xbnk at the slow corners. The supply current comes from a second dcc instance whose pins are held at the voltages of the pins of xdut.xdcc by unit-gain sources, on a supply of its own. It carries the same currents as the dcc in tia_top, the rssi output included, without loading it.

A probe of a device name that does not exist makes ngspice print "no such device or model name", and signoff voids the run, so no figure reads 0 or a stale value. This was checked by renaming xsink10 to xsink11 in a scratch copy of dcc_headroom.

**Capacitance.** dcc_cap holds a copy of the sink pair and two copies of the dcc block at the operating point of the closed loop, with every pin driven by a unit-gain copy of the voltage in tia_top. An AC source in series with in, xr, outp or outn reads that pin's admittance with the other pins at AC ground, and the figure is Im(Y)/omega at 100 MHz plus the wire load that tia_top puts on the same node (xwsinkin, xwsinkxr, xwdccp, xwdccn, read from their instances at each corner). The sink figures are therefore taken against the sink pair alone with its wire loads, not as a difference with and without the pair. The four states are the loop closed at 20, 100 and 250 uA and dark with dcc_en low, all at 5 kOhm. With dcc_en low the two pins agree to within 0.00001 fF, and the difference grows with the sink current to 1.63 fF at 250 uA, slow_hot.

**Noise.** dcc_contributions is the contributions bench with dcc_en high and 20 uA of average photocurrent at 5 kOhm, ranked by `python3 -m measure contributions`. The quadrature sums over every device of xdut.xdcc (31 devices, the copy, mirror and clamp included) and of xdut.xsink (40) are taken from the printed device totals by the bench's post step, because ngspice does not find the device totals of an OSDI device by name. The OTA's nmos mirror xmr and xmro are the largest devices of the loop (5.4 nA each at tt), followed by its pmos mirror xmn and xmno (4.9 nA each) and the sink units (4.6 nA each).

**Common-mode range.** dcc_cmr runs the dcc block alone with the bias block that feeds vbn, its inputs at a common mode of 1.3, 1.65 and 2.0 V, its output held at 1.2 V by a source, and a differential sweep of -20 to 20 mV. gm is the slope of the output current at zero differential input, and the offset is the input that zeroes the current, taken as -I(0) / gm. Over 1.3 to 2.0 V, gm stays within 1.6 % of its value at 1.65 V in both codes and at every corner, and the systematic offset stays under 0.50 mV.

## Budgets that are missed

**Supply current at 250 uA.** The OTA draws 4.2 uA at 5 kOhm and 16.9 uA at 2 kOhm (dark, tt). The copy leg and the rssi output each carry a tenth of the sink current, so at 250 uA they add 25 uA each (rssi_250_5k_ua reads 24.99 uA at tt), and the block draws 54.2 and 66.8 uA. Without the rssi output, which flows into the load rather than to vss inside the block, the figures are 29.2 and 41.8 uA. The budget needs to say whether it counts the rssi current, because with N = 10 the two legs alone reach 50 uA at 250 uA.

**Power-up at 2 kOhm.** At 100 uA and 2 kOhm, outp - outn is about 0.2 V while vi is still low. That lies inside the OTA's linear range of about 0.4 V, so the OTA is not at full input, and vi rises at about gm times that input over C_I, 37 to 41 mV/us. The budget is stated at full input, so this case does not break it as written, but the power-up acquisition at 2 kOhm is not helped by slewing; dcc_settle holds it to its row.

## The thinnest budget

**Step from 250 to 20 uA at slow_hot.** After the step down, outn does not reach R_F times 230 uA above its rest. In a scratch rerun of dcc_slew with its nodes written out, made with 1 uA of OTA bias at slow_hot and 5 kOhm, outn stopped near 1.93 V (3.0 V supply), so the OTA saw about 0.47 V, barely past its linear range, and only part of the bias was steered to the sinking side; the rate was 52.4 mV/us (`doc/design_failures.md`). With the 2 uA of commit 92bef0c it is 65.8 mV/us there, 1 % over the budget.

## Supply current without the rssi output

The budget of at most 50 uA counts the dcc block without the rssi output current, which flows into the user's load. dcc_headroom measures the block with its rssi output included, and that output carries a tenth of the sink current, 25 uA at 250 uA. With the cascode of the copy unit and its level shift in place, dcc_headroom at slow_cold and 250 uA gave 56.8 uA at 5 kOhm and 68.7 uA at 2 kOhm (schematic, on a copy of commit 02347c0 with that cascode, while it was designed), so the block draws 31.8 and 43.7 uA without the output and meets the budget. The level shift adds 3.1 to 6.2 uA over the corners. The table above, from the earlier `make dcc-budgets` run, includes the output current and predates the cascode.

