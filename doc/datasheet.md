# OFCC transimpedance front end, datasheet

The front end converts the current of a photodiode into a differential voltage for the limiting amplifier of an optical-link receiver. It is built in IHP SG13G2 from sg13_hv devices, rppd resistors and cap_cmim capacitors, and runs from one 3.0 to 3.6 V rail over -40 to 85 C. Two operational floating current conveyors (OFCC) work as current-feedback transimpedance amplifiers. The main one takes the photodiode, and the replica takes a dummy capacitor, so ripple on the shared supply cancels in `outp - outn`. Two static pins select a transimpedance of 2 kOhm or 5 kOhm.

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | photodiode anode, the X input of the main OFCC |
| outn | output | W of the main OFCC |
| outp | output | W of the replica OFCC |
| zcm, zcr | output | Z-copy currents of the main and the replica, a quarter of each loop's error current |
| rssi | output | signal strength, a tenth of the sink current out of the pin, into a load to vss of up to 20 kOhm |
| sel2k, sel5k | input | static gain selects, 0 or vdd |
| dcc_en | input | static 0 or vdd; high closes the average photocurrent cancellation loop |
| iref | input | 50 uA reference current into the pin |
| vpd | input | return of the dummy capacitor, tie it to the photodiode cathode bias |
| vdd, vss | supply | 3.0 to 3.6 V, ground |

A photocurrent flowing into `in` raises `outp - outn`. The Z-copy outputs carry the loops' error currents, not the photocurrent; the cancellation loop senses W, and `rssi` reports the photocurrent.

## Gain codes

| sel2k | sel5k | Transimpedance at tt, 1 MHz | Cc | Use |
|---|---|---|---|---|
| vdd | 0 | 2.139 kOhm | enabled | 2 kOhm code |
| 0 | vdd | 5.343 kOhm | disabled | 5 kOhm code |
| vdd | vdd | 1.528 kOhm | enabled | not specified, see the model records |
| 0 | 0 | loop open | disabled | characterisation only |

Drive the select pins as static levels. The switches sit at the X end of each string, at the virtual ground, so their resistance does not move with the signal. The 2 kOhm switch is 2.5 times as wide as the 5 kOhm one, so the switch resistance cancels in the 5:2 ratio, which needs no trim. The transimpedance includes the switch, about 7 % above the nominal resistor. The figures of the first two codes are from the ac bench on the extracted core (`signoff run signoff/tia.toml` in the CI run named under Performance), and that of the third code is from its ac run on the extracted core in `make records` on commit 2b897cd (doc/model_records.md), where the third code keeps at least 55 deg of margin and 196 MHz of bandwidth at every corner.

## Operating conditions

| Quantity | Value |
|---|---|
| supply vdd | 3.0 to 3.6 V, 3.3 V typical |
| temperature | -40 to 85 C |
| reference current iref | 50 uA into the pin |
| photodiode capacitance | 0.5 pF, fixed over corners, and the dummy is drawn to match it |
| photodiode leakage | 100 MOhm to vpd |
| output load | the limiting stage through 2 pF AC coupling (2 us), about 0.2 pF of pair input and 20 fF of wiring on each output |
| Z-copy load | 10 kOhm to a quiet 1.5 V |
| select and dcc_en pin drive | static, through at most 1 kOhm |
| rssi load | at most 20 kOhm to vss |
| average photocurrent, cancelling mode | 0 to 250 uA |

The corners of the sign-off are these:

| Corner | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 27 C |
| slow_cold | ss | wcs | 3.0 V | -40 C |
| slow_hot | ss | wcs | 3.0 V | 85 C |
| fast_hot | ff | bcs | 3.6 V | 85 C |

## Operation

Each half is an OFCC closed as a current-feedback transimpedance amplifier. The photocurrent enters X, the low-impedance input of the class-AB translinear follower. The output pair of that follower passes the X current into two cascoded mirrors, whose outputs meet at the high-impedance Z node. A class-AB buffer copies Z to W, and the feedback string returns W to X. The loop crossover is set by the feedback resistance and the Z capacitance, so the bandwidth changes little between the two gain settings.

Feed 50 uA into `iref`. The bias block mirrors it into every OFCC current source through cascoded lines, with the nmos lines referred to vss and the pmos lines referred and decoupled to vdd. vref, the Y voltage of both halves, comes from a copy of the follower stack and tracks the centre of the X window over process and temperature.

The Z node of each OFCC carries a cap_cmim of 10.6 um square (170 fF) in series with a 2.4 kOhm rppd. The resistor puts a zero near 390 MHz that offsets the pole of the photodiode capacitance at X. That pole limits the damping of the 5 kOhm loop, most of all with slow MOS and fast passives at 85 C, where R_X is highest and the crossover high. In the 2 kOhm code a further 200 fF (Cc) is switched onto Z through a 1.25 kOhm rppd, which gives Cc a zero of its own, so both loops keep a similar margin. Because the resistors and capacitors move together with the passive corner, the zeros stay near a fixed multiple of the crossover.

## Performance

Every figure below says what it was simulated on. "extracted" is the core of tia_core as Magic extracted it, with the bias block, the dcc block, the sink pair, the dummy and the well junctions of tia_top on the schematic, in the clean-clone CI run of commit fda6b82 (`bash .ci/run` with an empty HOME, exit 0). "schematic" is the netlist as drawn in `ip/`, judged by `signoff/tia_headroom.toml` in the same run, and "model" is the OFCC model that the model bench of that run fitted at the same corner. The rows below run with dcc_en low. Offset and supply rejection are the worst of 20 fixed-seed mismatch samples at each corner.

| Figure | Limit | Source | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| ratio of 5 kOhm to 2 kOhm at 1 MHz | 2.425 to 2.575 | extracted | 2.498 | 2.499 | 2.496 | 2.496 |
| bandwidth, 2 kOhm (MHz) | at least 120 | extracted | 192.1 | 144.9 | 139.4 | 248.3 |
| bandwidth, 5 kOhm (MHz) | at least 120 | extracted | 178.2 | 136.8 | 133.2 | 227.5 |
| input-referred noise, 5 kOhm (nA rms) | at most 100 | extracted | 80.0 | 68.8 | 85.1 | 89.0 |
| settling to 1 %, 2 kOhm (ns) | at most 15 | extracted | 4.49 | 5.02 | 4.82 | 4.77 |
| settling to 1 %, 5 kOhm (ns) | at most 15 | extracted | 5.19 | 5.03 | 4.69 | 5.16 |
| overshoot, 2 kOhm (%) | at most 10 | extracted | 1.13 | 0.03 | 0.07 | 7.23 |
| overshoot, 5 kOhm (%) | at most 10 | extracted | 1.61 | 0.04 | 0.54 | 7.74 |
| 10 MHz supply rejection (dB) | at least 30 | extracted | 51.0 | 41.2 | 40.3 | 45.7 |
| differential offset, 5 kOhm (mV) | at most 40 | extracted | 18.4 | 18.8 | 18.8 | 17.4 |
| power at 3.3 V, 27 C (mW) | at most 20 | extracted | 4.55 | | | |
| PRBS7 eye at the limiting stage (%) | at least 50 | extracted | 98.0 | 97.6 | 97.2 | 95.9 |
| worst phase margin of four loops (deg) | at least 45 | extracted | 66.5 | 69.4 | 67.7 | 61.3 |
| THD, 100 uA pp at 10 MHz (dBc), stretch | at most -40 | extracted | -58.9 | -41.2 | **-39.4** | -62.3 |
| noise, stretch (nA rms) | at most 70 | extracted | **80.0** | 68.8 | **85.1** | **89.0** |
| model bandwidth error, worse code (%) | at most 10 | model against extracted | 1.61 | 1.51 | 1.60 | 2.40 |
| bandwidth, 2 kOhm (MHz), project row | | model | 189.0 | 143.1 | 137.4 | 242.3 |
| bandwidth, 5 kOhm (MHz), project row | | model | 176.1 | 134.8 | 131.1 | 224.4 |
| ratio, project row | | model | 2.498 | 2.499 | 2.497 | 2.496 |
| input-referred noise, 5 kOhm (nA rms), project row | | model | 81.0 | 69.0 | 84.9 | 90.9 |
| 5 kOhm bandwidth of the core alone (MHz) | at least 120 | extracted | 178.2 | 136.8 | 133.2 | 227.5 |
| least V_DS - V_DS,sat, project row (mV) | at least 100 | schematic | 178 | 161 | 118 | 124 |

Figures in bold miss a stretch row, which gates nothing. The model rows are the project's own and gate nothing, except bw_error_pct, which is the specification's row model_bw. The figures of the model against photodiode capacitances from 0.2 to 1 pF, over the noise sweep and for the third gain code are in doc/model_records.md, with every disagreement over 10 % listed. There the model's overshoot is within 1.1 points of the step bench and its bandwidth within 3.7 %, while its noise density is up to 20 % high below 100 kHz, where the noise of vref, which is common to both halves and cancels in `outp - outn`, is counted in each half. Use the transistor figures for noise.

## Cancelling mode

With dcc_en high and a gain selected, the average photocurrent is returned to vss by a sink at `in`, and `outp - outn` carries the signal alone. The OTA of the dcc block senses outn and outp through 48 kOhm resistors and integrates their difference on C_I (10 pF of cap_cmim) into vi. vi drives ten sink units at `in`, each an nmos with 5.2 kOhm of rppd at its source, until the sink carries the average current; ten equal units at the replica's X, with their gates at vss, give the replica the same capacitance. The transimpedance becomes a band-pass whose low corner, f_hp = R_F g_s gm_I / (2 pi C_I) with g_s the degenerated sink's transconductance, rises with the average current, from 6 to 8 kHz at 20 uA to about 17 to 21 kHz at 250 uA (dcc_hp in the README's Results, where the loop is extracted too). In the 2 kOhm code the OTA carries four times the bias, which gives it 2.3 times the gm (1.56 against 0.67 uS at tt, schematic OTA, `make dcc-budgets` on commit 92bef0c), so the corner is about the same in both codes.

Each side of the OTA is a follower and a long device that share a source. At rest the long device carries about a 140th of the bias, which sets a small gm for a low corner, and at full input it carries the whole bias (2 uA, 8 uA at 2 kOhm), so vi slews at 65.8 mV/us or more at full input (schematic loop on the extracted core, `make dcc-budgets` on commit 92bef0c). After power-up with 100 uA, and after a step between 20 and 250 uA, outp - outn comes within 40 mV of its end value in the time that dcc_settle gives. After power-up with a weak average photocurrent, such as 20 uA, acquisition takes longer than 48 us, because the OTA sees only the small uncancelled output and charges C_I slowly until vi reaches the sink's threshold: 96.7 us at 2 kOhm and 117.8 us at 5 kOhm at tt, against 43.9 and 29.1 us at 100 uA (extracted, `signoff sim signoff/tia.toml dcc_settle --corner tt --at drive0=0.4,0.08` on commit 5e79403; the other corners were not run with weak light).

`rssi` sources a tenth of the sink current: a copy unit, one unit of the sink, feeds a pmos mirror. The loop nulls `outp - outn` to the OTA's offset rather than the net current at X, so rssi reads the average photocurrent plus the amplifier's offset over R_F (by the plan's estimate up to about 4 uA at 5 kOhm and 10 uA at 2 kOhm, for 20 mV of offset). It tracks the light within 10 % of reading above 60 uA and within 6 uA below, from 10 to 250 uA.

A clamp holds vi within a few mV of vss while dcc_en is low or both selects are low (1.2 mV at most with both selects low, dcc_off in the CI run named under Performance), so the sink carries no current and the front end behaves as without the loop. The loop sinks current only: a negative offset of the amplifier stays where it is, with vi at vss.

The figures come from the extracted core with the loop on the schematic, in the CI run named under Performance. Where a row covers both codes, the figure is the worse one.

| Figure, cancelling mode | Limit | Source | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| dcc_range: largest average current with `outp - outn` within 40 mV (uA) | at least 250 | extracted | 1000 (sweep end) | 1000 (sweep end) | 815 | 1000 (sweep end) |
| dcc_hp: low corner at 20 and 250 uA (kHz) | at most 30 | extracted | 22.9 | 24.1 | 18.7 | 21.6 |
| dcc_bw: bandwidth at 100 uA (MHz) | at least 120 | extracted | 177.3 | 135.6 | 132.2 | 226.7 |
| dcc_eye_tt: PRBS7 eye, 20 uA pp on 100 uA (%) | at least 50 | extracted | 98.1 | | | |
| dcc_eye: the same at every corner (%) | at least 50 | extracted | 98.1 | 98.0 | 97.7 | 96.2 |
| dcc_noise: input-referred noise at 20 uA, 5 kOhm (nA rms) | at most 100 | extracted | 82.9 | 71.6 | 87.5 | 91.9 |
| dcc_vos: residual `outp - outn` at 0 and 100 uA (mV) | at most 40 | extracted | 18.4 | 18.8 | 18.8 | 17.4 |
| dcc_psrr: 10 MHz supply rejection at 100 uA (dB) | at least 30 | extracted | 47.1 | 40.9 | 40.2 | 43.8 |
| dcc_settle: acquisition within 40 mV after power-up at 100 uA and after steps to 250 uA and to 20 uA (us) | at most 200 | extracted | 40.0 | 39.5 | 47.9 | 40.0 |
| dcc_pm: phase margin of the loop at 20 and 250 uA (deg) | at least 60 | extracted | 83.0 | 82.9 | 83.8 | 82.9 |
| dcc_off: sink current with both selects low, dcc_en high (uA) | at most 0.1 | extracted | 0.00004 | 0.0000001 | 0.00007 | 0.0026 |
| rssi_err: tracking error of rssi from 10 to 250 uA (%) | at most 10 | extracted | 8.76 | 7.51 | 7.47 | 9.96 |

dcc_noise is taken at 20 uA. The loop adds noise that grows with the average current, and at 250 uA the input-referred noise at 5 kOhm exceeds 100 nA at fast_hot: 107.0 nA against 92.1 nA at 20 uA (extracted, `signoff sim signoff/tia.toml dcc_noise --corner fast_hot --at iavg=20u,250u` on commit cb6fb5b; the other corners were not run at 250 uA). The dcc block's share, its OTA's noise above all, grows most, from 14.8 to 48.6 nA, because the loop passes that noise to the output below the low corner, which rises with the current; the sink's grows from 16.6 to 32.0 nA with its transconductance (schematic, fast_hot, `signoff sim bench/outside_ci_dcc.toml dcc_contributions --corner fast_hot --schematic --at iavg=20u,250u` on commit 6f002fe).

dcc_range sweeps up to 1 mA; where `outp - outn` stays within 40 mV to the end, the figure is the end of the sweep, a lower bound. The budgets of the loop (slew, headroom, capacitance at the ports, noise shares, offset, supply current) are in `doc/dcc_budgets.md`. The curves of the cancelling mode come later, with the loop in the model.

## Curves

The transimpedance of `outp - outn` against frequency, at both codes and all four corners, from the ac bench on the extracted core with dcc_en low (CI run of commit fda6b82, drawn by `make plots`):

![Transimpedance](transimpedance.png)

The response of `outp - outn` to a 20 uA photocurrent step with 100 ps edges, from the step bench on the extracted core (the same run):

![Step response](step.png)

The input-referred noise density at 5 kOhm, from the noise bench on the extracted core (the same run):

![Noise density](noise_density.png)

The rejection of ripple on vdd at `outp - outn`, from the psrr bench on the extracted core, for the mismatch sample with the least rejection at 10 MHz at each corner (the same run):

![Supply rejection](supply_rejection.png)

## Using the model

`model/` holds the OFCC's port relations, fitted at each corner to a characterisation that the model bench makes on the extracted core. You can load a characterisation and ask it for any code and photodiode capacitance:

```
import model
params = model.fit(model.read_characterisation("build/signoff/tia/spec/model/tt/characterisation.json"))
print(model.bandwidth(params, "5k", c_pd=0.7e-12) / 1e6, "MHz")
```

`model/README.md` gives the relations, the fits and the accuracy at nine corners.

## Layout

The core (both OFCCs and their feedback networks) is drawn by `layout/tia_core.py` from the kit's PCells, 148.9 um by 81.1 um. It passes the kit's DRC and matches the schematic in LVS in the clean-clone CI run of commit 61583a2. The input devices of both halves sit in common centroid at the centre, each half's Z mirrors and compensation form a column beside it, the W buffers are outermost and the feedback strings of both halves form one interleaved row at the bottom. Drawn by `doc/layout_plot.py` from the GDS of commit d2b4414:

![Layout of tia_core](layout.png)

Place the bias block near the core and keep vref, the bias lines and the W-to-string straps short. The core's ports are labelled on metal in its top cell.

## Crossings and mismatch

The short benches were also run outside CI at five crossings of the ranges, on the schematic and again with all four cells extracted, with the results in `doc/crossings.md`. Every row holds there. The 5 kOhm loop is least damped with ss MOS and bcs passives at 85 C and 3.0 V, where its step overshoots by 7.0 % (`make crossings` on commit d2b4414). With the n-well junctions of the inner nodes as well it overshoots by 7.65 % (`make wells` on the same commit), and by at most 8.13 % over 30 mismatch samples (`doc/well_junctions.md` names the run). The model bench and the benches of the cancellation loop were run at the crossings too (`make model-crossings` and `make dcc-crossings`, also in `doc/crossings.md`). The 200-sample offset run at slow_cold is recorded in `doc/offset200.md`, on the schematic before the core was drawn.

## Limits of this version

The figures of the specification's rows come from the extracted core, with capacitance but no wire resistance, and with the n-well junctions at X and W added as diodes, because the extraction leaves them out. The headroom row and the 200-sample offset run come from the schematic. The stretch rows for noise (70 nA) and THD (-40 dBc) are missed at some corners, and the model's split of the OFCC noise is ill-posed. All of these are listed in `signoff/pending`. Since that run the sink pair, the dcc block and the bias block have been drawn, every bench simulates all four cells extracted, and R_zf has grown from 1.67 to 2.4 kOhm, which took 1.8 (2 kOhm) and 3.0 points (5 kOhm) of overshoot off fast_hot and 2.4 to 4.0 % of bandwidth off the slow corners (extracted, clean-clone CI runs of commits c633b13 and 61583a2). The README gives the figures of the latest CI run on that netlist, where rssi_err misses its 10 % at some corners, and `signoff/pending` lists it with its cause. At 1 pF of photodiode capacitance the 5 kOhm overshoot reaches 17 % at fast_hot on the extracted core (doc/model_records.md), so the front end is specified for the 0.5 pF photodiode alone.
