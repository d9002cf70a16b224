# Design failures

Each entry is a failure that was met while designing, with its cause and the fix that was taken. Every figure is from the schematic, from the single-bench run made while designing at the corner that the entry names, or from the crossings run for the crossing. Apart from the crossing, the failing versions were never committed, so those runs have no commit to name. The 65 mV at the crossing is from `make crossings` on commit f6b5e74, whose circuit is that of 73002fb.

## OFCC and bias

| Failure | Cause | Fix |
|---|---|---|
| Phase margin of 52 deg and 17.5 % overshoot at tt, 5 kOhm | Mirror lengths of 1.2 um (nmos) and 0.8 um (pmos) put the mirror-path pole near 530 MHz. | Mirrors shortened to 0.7 um and 0.6 um, C_Z raised to about 220 fF. |
| X output pmos (xp2) in triode at slow_hot, R_X of 1.1 kOhm | An nmos mirror overdrive of 0.67 V lifted the mirror input node too high. | nmos mirror W/L raised from about 3 to 5.7. |
| Z mirrors in triode at fast_hot | I_q rises there, and V_DS,sat outgrew the fixed cascode drop. | Wider mirrors and a longer cascode rppd (52 um). |
| pmos cascode bias device in triode at slow_cold | A stacked diode left only 0.1 V at 3.0 V. | That cascode was removed, and the unit sink drives the diode directly. |
| X at the low edge of its window | Equal halves of the vref divider put X about 0.15 V under the centre. | Divider split 41 um over 65 um. |
| Every mismatch seed gave the same result in a hand-run deck | The corner header set seed 1 ahead of the deck's own seed option. | Seeds are drawn by the sign-off's samples, and hand-run mismatch decks leave the seed out of the header. |

## Feedback network and bench fixtures

| Failure | Cause | Fix |
|---|---|---|
| C_X reached 100 fF | Switches of 30 um and 12 um dominate the X capacitance. | Switches of 25 um and 10 um, 85 fF with the 2 kOhm path on and 161 Ohm at slow_cold. |
| The 5 kOhm path read as open in a sweep | `alterparam a=1 b=2` on one line sets only the first parameter. | One alterparam per line in every bench. |
| Limiting stage gain of only 27 dB | These short-channel pairs give a g_m/I_D of only about 6 /V. | Larger loads at a lower current, which keeps the load on each TIA output at 0.2 pF. |

## Corner margins, second pass

| Failure | Cause | Fix |
|---|---|---|
| 10.8 % overshoot and 58 deg of margin at fast_hot, 5 kOhm | The X pole (0.5 pF photodiode against R_X and R_F) sat too near the crossover where I_q is highest and C_Z lowest. | A 1.7 kOhm rppd in series with C_Zf puts a zero near 550 MHz against the X pole, and C_Zf went from 11 to 10.5 um square. |
| bw_5k of 114 MHz at slow_hot once the zero was added | A 2.2 kOhm zero resistor over-damped the slow corners. | 1.7 kOhm and C_Zf of 10.5 um. |
| Offset of 39 mV, worst of 20 samples at slow_cold | A wider nmos mirror at nearly the same length hardly helped (35 mV without degeneration). | Mirror length 1 um at W/L 7.5 with 0.93 kOhm rppd degeneration: 30.4 mV. |
| Margin fell to 59 deg with the 1 um mirror | The larger gate capacitance slowed the mirror pole. | Zero resistor from 5 um to 6.5 um of rppd. |
| xp2 left 108 mV of V_DS margin at slow_hot | The degeneration drop lifted the nmos mirror input node. | Wider mirror with a lower overdrive, and vref 25 mV higher. |
| xnmi left 106 mV of V_DS margin at fast_hot | The cascode line set a fixed mirror V_DS while I_q and V_DS,sat peak there. | A weaker cascode diode whose V_GS rises with the overdrive, and a shorter rppd. |
| xpci left 65 mV of V_DS margin at ff MOS, wcs passives, -40 C, 3.6 V (a crossing) | The pmos cascode line set the mirror V_SD with an rppd drop, which is largest with wcs resistors, while fast, cold pmos have the least V_SG to give it back. | The cascode diode runs at four times the cascode's current density and the rppd is shorter (30 um), so the drop follows the pmos overdrive. The crossing now keeps 116 mV. |
| xnci left 99.6 mV of V_DS margin at slow_cold | The nmos cascode's drop was set for the fast corner. | The same cascode line change, 159 mV at slow_cold. |

## Degeneration of the pmos mirror and the well junctions

These were met while the pmos mirror was degenerated and the well junctions were added. The figures are from uncommitted runs while designing, on the schematic at the corner named, except where an entry names a commit.

| Failure | Cause | Fix |
|---|---|---|
| 11.7 % overshoot and 57.6 deg at fast_hot, 5 kOhm, with 20 um of 3 um wide rppd in the sources of the 8 um, 0.6 um mirror | The degenerated mirror presents a higher resistance at dp, so the pole of its gate capacitance fell toward the crossover. | Mirror at the least length, 0.4 um, and the resistor only as long as the margin at fast_hot allows (22 um at 9 um of width). |
| xn2 left 54 mV of V_DS margin at slow_hot with 10 um of source rppd on the 8 um, 0.6 um mirror | The resistor drop lowers dp while X stays at the window centre. | A wider, shorter mirror whose lower V_SG gives part of the drop back. |
| The pmos mirror cascode xpci left 43 to 76 mV at ff MOS, wcs passives, -40 C, 3.6 V with the mirror widened | A wider mirror has a lower V_SG, so the drop of the cascode line no longer matched it. | The cascode line's rppd (rcp) retuned to 32.5 um, so xpmi and xpci share the margin. |
| THD of -39.2 dBc at slow_hot (stretch row) with vref lowered by 1.5 um of its divider to give xn2 room | X moved toward the xp2 side of the window, which limits the large-signal swing. | vref kept where it was, and the mirror made 9 um wide instead. |
| Noise of 89.3 nA at fast_hot against the aim of 85 nA (commit 6d94130) | The degeneration is bounded by the phase margin at fast_hot and by xn2's headroom at slow_hot, and a degenerated mirror's noise falls only with its source drop. | None within the X window. A lower figure needs a change of the X stage's current or of the mirror topology. |
| 19 of 84 offset and power runs reached their start only through ngspice's transient operating point, after gmin and source stepping failed | The benches ramp vdd from 0 V, but ngspice first solved an operating point with vdd at 0 V, where most nodes float. | Both transients start with uic. |
| The sign-off refused a ddnwpsub inside ofcc ("the schematic of tia_core has no .subckt ddnwpsub") | The sign-off takes as leaf devices of a listed cell's schematic only the kit devices on its own list (MOS, resistors, capacitors and some diodes), and ddnwpsub is not on it. | Port junctions in tia_top and the loop bench, inner ones at the top level of the outside-CI decks by their flattened names. |
| A generated run deck, simulated with ngspice by hand, stopped at "Unable to find definition of model xrzcm:res_rppd" | The sign-off loads the kit's OSDI models through a start-up file of its own, which ngspice finds through SPICE_USERINIT_DIR. | Set SPICE_USERINIT_DIR to the run's spice folder under build/ and PDK to ihp-sg13g2 before a hand run. |

## Layout of the core

The figures in this table are from the extracted core, in single-bench runs made while drawing (`signoff sim signoff/tia.toml step --corner fast_hot` and `ac --corner slow_hot`), with the well junctions of the X and W pmos added in tia_top. The failing layouts were not committed, apart from the first floorplan of commit 8d79a98.

| Failure | Cause | Fix |
|---|---|---|
| `klayout -zz -r` ended with status 0 and wrote no GDS when a PCell came out at the wrong size | KLayout's Python turns `sys.exit("text")` into status 0 and drops the text. | The script prints the message and exits with status 1. |
| LVS found both feedback strings shorted along their jumpers | Each string had one Metal2 track per channel, drawn from its first via to its last across all of its jumpers. | Every jumper is a track of its own. |
| TGO.e and TGO.f between MOS rows | Thick oxide drawn around each device left gaps and slivers under 0.86 um where rows of different heights met. | The oxide is one region, closed over gaps under 3 um and then opened to drop slivers under 1 um. |
| NBL.c, NBL.d and NW.b1 between the signal-tied wells | ntap1 always draws nBuLay 0.24 um beyond the tap, which needs 2.2 um to another net's well and 3.2 um to another net's nBuLay. | Each tap sits on the far side of its well, is shorter than its device and is offset from the taps of the next row, and the wells are 2.6 um apart. |
| pSD.b between single-finger pmos units | Each PCell draws its own pSD 0.18 um beyond its Activ, which left gaps of 0.26 um at a 1.9 um pitch. | One pSD rectangle covers each row of units. |
| overshoot_2k of 10.1 % at fast_hot and bw_5k of 132.1 MHz at slow_hot on the first floorplan | The mirror-gate nodes dp and dn carried 28 to 32 fF of wiring, which lowered the mirror poles. In the schematic, 30 fF on each added 5 points of overshoot at fast_hot, against 0.6 points for 30 fF on X. | The quads drain into one middle channel, the pmos mirror sits at the height of the input row, the mirror gates and the input cascode's drain share one track, dummy gates are tied to their sources, and X, Z, dp and dn are drawn at the least width. dp fell to 19 to 21 fF and dn to 24 to 25 fF. |
| overshoot_2k of 8.9 % at fast_hot after that change, with the degenerated pmos mirror | The shorter Z routes (22 fF of wiring) left the 2 kOhm loop less damped. | C_Zf went from 10.5 to 10.65 um and R_zf from 6.5 to 6.32 um, so the zero stays put: 8.48 % at fast_hot and 132.4 MHz at slow_hot. |

## Compensation of the extracted core

These were met once the inner well junctions (np and bp) were attached to the extracted core by its net names (`make wells`). The figures come from `make wells` and `signoff sim signoff/tia.toml ac step loop` on the extracted core, first on commit ab79ee6 and then on copies of its extracted netlist with the change in question edited in (uncommitted runs while designing). The fix is commit 745e9a4.

| Failure | Cause | Fix |
|---|---|---|
| overshoot_2k of 9.08 % at fast_hot with every well junction, against the architecture's margin of 8.5 % (8.48 % with the port junctions alone) | Extraction loaded Z and the mirror gates, and the 2 kOhm loop became the least damped one (59.8 deg against 61.2 deg at 5 kOhm), because Cc sat on Z without the zero that R_zf gives C_Zf, as the review of the compensation zero (Z1) had expected. | An rppd in series with Cc, R_cc Cc near R_zf C_Zf with the switch. |
| bw_2k fell from 133.3 to 120.4 MHz at slow_hot with 1 kOhm in series with the 240 fF Cc | With its own zero the 2 kOhm loop was over-damped at the slow corners (a first-order roll-off, -0.84 dB at 60 MHz). | Cc cut to 200 fF (11.5 um) and R_cc set to 1.25 kOhm (4.8 um): 139 MHz at slow_hot and 7.3 % at fast_hot with every junction. |
| bw_5k of 131.4 MHz at slow_hot once R_cc was drawn, against the margin of 132 MHz | In the 5 kOhm setting the switch is open, and Z still sees Cc in series with the parasitics of its plate, R_cc and the switch drain, about 1 MHz worth. | C_Zf from 10.65 to 10.6 um and R_zf from 6.32 to 6.38 um, so the zero stays put: 132.9 MHz. At 10.5 um the crossing ss_bcs_hot reached 10.1 % overshoot with every junction, so 10.6 um is the least C_Zf that keeps that crossing under 10 %. |

## Sign-off of the extracted core

| Failure | Cause | Fix |
|---|---|---|
| The planted switch fault was not caught in the clean-clone CI run of commit 75b6cea (no item of spec:ratio went from pass to fail), so `signoff/tia.toml` ended SIGNOFF FAIL | The patch swapped the switch sizes in `ip/tia_fb.spice` only, while the benches of `signoff/tia.toml` simulate the core extracted from the GDS, which the patch left as it was. | The patch makes the same slip in `layout/tia_core.py` as well, so LVS still matches, and the fault redraws the GDS in its copy. The ratio falls to 2.175 at tt and slow_cold, and the fault is caught. |

## Model and its bench

The figures come from `signoff sim signoff/tia.toml model --corner C` on the extracted core while the model was built, and from refits of the characterisation files of those runs (uncommitted runs while designing). The fits that met the row are in commit bfa78ed.

| Failure | Cause | Fix |
|---|---|---|
| The transistors' 5 kOhm bandwidth read 137.6 MHz at slow_hot in the model bench, against 132.9 MHz from the ac bench | The decks that the model bench writes kept their own `.param vdd=3.3` after the corner's header, so every corner ran at 3.3 V. | The bench states the corner's parameters again just before `.control`, as signoff does with its own decks. |
| bw_error_pct of 11.7 % at fast_hot (model 220 MHz against 249 MHz at 2 kOhm) with every relation fitted from 1 kHz to 3 GHz | The current gain alpha has a second pole near 500 MHz and peaks near 100 MHz. A one-pole fit over the whole band missed the phase at the crossover, which cost 7 to 11 % of bandwidth when only alpha was taken from its fit and every other relation from the measured data. | First the port RCs and the gains were fitted from 10 MHz to 1 GHz, which met the row at every corner (worst +8.4 % at slow_cold) but gave a C_X of 55 to 79 fF, because the X port's impedance rises above 300 MHz. Then the port RCs kept the whole band and the gains were fitted from a quarter to three times their setting's bandwidth, which gave -4.7 to +3.3 % (commit bfa78ed). After the review of the model (M1 in the design review) the X port carries the follower's inductance and is fitted from 20 MHz to 1 GHz, and the clean-clone CI run of commit 92672e7 gives 1.84 to 2.70 % at the four corners. |
| Half-size C_Zf, first choice of the model fault, stalled the loop bench at fast_hot | The operating point failed under both gmin and source stepping, and the transient operating point had not finished after 20 min. A fault that runs into the time-out at every corner would stall CI. | The model fault is Cc at twice its area, caught by bw_2k on the ac bench. |
| LVS of the core failed when the Cc plate was enlarged or R_zf shortened in `layout/tia_core.py` | The plate via onto Cc sits at the head of R_zf with a Metal5 island under it. A larger plate or a moved head put that island inside the Metal5 bottom plate of Cc, which shorted Z to the Cc plate. | The enlarged Cc of the fault keeps its right edge where it is and grows to the left. Any later change of C_Zf, Cc or R_zf must keep the plate vias off the bottom plates. |

## Cancellation loop and signal-strength output

The figures come from single-bench runs (`signoff sim signoff/tia.toml BENCH --corner C`, or `bench/outside_ci_dcc.toml` for the budget decks) made while the loop was designed, on the extracted core with the dcc block, the sink pair and bias as schematics. The failing versions were never committed. The circuit that was taken is that of commit 92bef0c.

| Failure | Cause | Fix |
|---|---|---|
| The slew of vi after the step from 250 to 20 uA was 52.4 mV/us at slow_hot and 57.9 mV/us at slow_cold (5 kOhm), under the plan's 65 mV/us, with 1 uA of OTA bias (3 uA more at 2 kOhm) | After the step down, outn stops near 1.93 V at slow_hot and 3.0 V, so the OTA sees about 0.47 V, barely past its linear range, and only part of the bias is steered to the sinking side. 1.5 uA gave 60.2 mV/us at slow_hot. | The bias is 2 uA, and 6 uA more at 2 kOhm: 65.8 mV/us at slow_hot and 72.1 mV/us at slow_cold. gm rises 1.6 times with it (0.42 to 0.67 uS at 5 kOhm, tt, `make dcc-budgets`), so f_hp at 250 uA rose from 15.6 to 24.1 kHz at slow_cold, under the 30 kHz of dcc_hp. |
| dcc_pm read 86 deg at 5 kOhm and 250 uA at slow_cold with its crossover at 131 kHz, while dcc_ac put f_hp at 24 kHz there | The bench found the balance with a servo from outp - outn to vi. At that point the operating point failed under gmin and source stepping, and ngspice's transient operating point left vi at 1.41 V against 1.58 V at the balance, with outp - outn at 446 mV. The loop gain was read at another operating point, and the run still printed a margin. | A DC sweep of the hold source finds the vi at which outp equals outn, and the measurement fails when outp - outn at the held point is more than 5 mV from zero (`tests/test_dcc.py`). 5 kOhm at 250 uA now crosses at 26.7 kHz with 82.9 deg. |
| With the OTA's inputs swapped, a plain operating point of dcc_pm landed on a rail of vi, where no loop gain can be read | The swapped loop has an unstable balance that the solver does not keep. | vi is held through an inductor that is open in the ac sweep, at the balance that the DC sweep finds, and the loop gain keeps its sign (the planted fault reads -97 deg at tt). |
| dcc_settle refused its power-up event at 0 | A transient with `uic` writes its first point at 1 ns, not at 0, so an event at 0 lay before the record. | An event may start up to 1e-5 of the record's length before its first point (EVENT_START_SLACK in `measure/figures.py`). |
| dcc_pm failed on a missing v(xdut.vi) | Its tia_top is the generated copy with vi opened into the probe's two sides, so vi is v(vi_a) there. | Each bench names the vector of its vi, and the rising-vi check reads that vector. |
| dcc_range stalled past about 1.3 mA | There the amplifier leaves its window, the DC sweep needs the transient operating point, and that takes minutes a point. | The sweep ends at 1 mA, four times the row. When outp - outn never leaves the 40 mV window the figure is the end of the sweep, a lower bound, and the post step says so. |
| At 1.5 times the chosen unit resistor, `in` sat 2.0 fF above xr at 250 uA and slow_hot, the whole of the plan's 2 fF | An on sink unit shows X its source node through its drain-to-source gain, which grows as V_DS falls toward V_DS,sat, so the degeneration loads X as the current rises. | R_S is 5.2 kOhm a unit (0.52 kOhm in all): 1.63 fF at 250 uA, slow_hot, with 0.65 V of headroom left at 250 uA there (`make dcc-budgets` on commit 92bef0c). |
| A sink unit 2 um long moved rssi by up to 1.8 % | The copy unit's drain sits up to 1.1 V above X, and its current follows its drain voltage. | The units are 2.5 um long (1.5 %), and the copy's pmos diode is sized so that the error at 60 uA and fast_hot balances the copy's margin at 250 uA and slow_hot. |

## Second version drawn

The figures come from single-bench runs (`signoff sim` of one bench at one corner, or `signoff run` of a cell's own configuration) made while the sink pair, the dcc block and the bias block were drawn and while CI was shortened, each on the working tree of the commit named. The failing versions were never committed unless the row says so.

| Failure | Cause | Fix |
|---|---|---|
| The bias block's own row read -27.3 to -29.0 dB on the schematic, against at most -30 dB | xsp2's output conductance (1.2 to 1.9 uS) works against the 35 kOhm or so of xdpc and xrpc, which sets a flat floor of -23 to -27 dB on vdd - vbpc, and 0.6 pF starts to help only near 8 MHz. A cascode on xsp2 sat in triode at slow_hot (70 mV across it), a self-cascode moved vbpc by 0.16 V and stacked units gained 4 dB. | The decoupling of vbpc is 1.35 pF (30 x 30 um), which leaves its DC level where it was: -33.0 to -34.2 dB on the schematic. |
| The first drawing of the bias block read -31.56 dB at slow_cold | vbpc ran 50 um beside vss and took 9.4 fF to it, which works against the decoupling to vdd. | The nmos rows moved next to the pmos group and the vbpc capacitor came first, so vbpc has 8.0 fF to vss: -31.99 dB extracted at slow_cold. |
| LVS of the first sink pair found vi, vss and the units' sources shorted | `Mos.gate_bar` takes its reach as an absolute x, 0 by default, so every gate bar ran to the cell's centre. | The script passes each finger's x. |
| The first sink pair put 2.45 fF more at xr than at in, dark | The x and xr tracks lay at different heights over the whole row. | The two tracks trade heights over the copy unit, so each net has five short and five long drops; 1.40 fF is the largest difference, at slow_hot and 250 uA. |
| The first cascode that holds the copy's drain near X sat in triode at 250 uA and 3.0 V (-304 mV of margin) | The 24 um pmos diode needed 1.64 V of V_SG and left the cascode no room. | The diode and the rssi output are 96 um wide (W/L 9.6). A 48u/5u diode had the room but raised the mirror's error, so the length stayed 10 um. |
| The eye of the function bench read 53.7 % with the pattern from 400 ns and `--start` at 250 ns | The measurement sampled the bits of the hold at the mean level before the pattern as zeros, and took the bit grid's phase from the edge out of the hold, which crosses the mean where it leaves it. | Bits whose drive sits at the mean are left out, and the grid's phase comes from every edge (`tests/test_function.py`, commit 8380b7d). |
| A 0.8 us run of thd read -59.85 dBc against -62.28 dBc at 1.2 us (fast_hot) | The distortion has not settled in the first 0.7 us after the operating point at zero photocurrent. | The run stays 1.2 us, and only its largest time step was raised (0.25 ns, within 0.02 dB). |
| One point of the rssi sweep (10 uA, 5 kOhm) read no current at slow_cold, sample 13, so rssi_err read 16.7 % | With `noopiter`, which skips the direct Newton attempt, a sweep point whose Newton step failed settled on a wrong solution. The same deck without `noopiter`, or with 2 uA steps, read 2.33 %. | `noopiter` was dropped from every bench (commit 72c26ef), and the 5 uA sweep was kept. |
| dcc_psrr at fast_hot fell from 45.6 dB with the dcc block as a schematic to 38.2 dB with it extracted (5 kOhm, nominal sample, commit 158c659) | The extracted wiring of the dcc block couples the supply into the loop. vi had 8.9 fF to vdd, 6.9 fF to dp (which follows vdd) and 15 fF to cd, which carries the cascode's share of the ripple, against its 10 pF. | vi now keeps vss or static pins beside it (0.2 to 2.6 fF to those nets), which gained 1.5 dB (39.7 dB). The rest of the drop was not traced to one net, and the row keeps more than 7 dB of margin. |
| rssi_err missed at tt and fast_hot (11.5 and 12.0 % at 2 kOhm) on the drawn netlist | The amplifier's own offset over R_F takes 8 to 10 % of the 60 uA floor at the worst of 20 samples, and each change of the netlist redraws the samples. | Not mended; `signoff/pending` gives the figures and the levers. |

## Damping at the crossings

The figures come from `signoff sim bench/outside_ci_wells.toml step --corner ss_bcs_hot --at tmax=10p` on commit 3f7aec6, from `make wells` on commit d2b4414, and from ac runs of the same configuration on copies of their extracted decks with one element edited in (uncommitted runs while designing, overshoot taken from the ac response). All four cells are extracted and the inner well junctions added.

| Failure | Cause | Fix |
|---|---|---|
| The 5 kOhm step at ss_bcs_hot (ss MOS, bcs passives, 3.0 V, 85 C) overshot by 10.41 % with the inner well junctions, against 10 %. The records gave 9.56 %, made before the sink pair and the dcc block joined tia_top, and CI runs the step at its four corners without the inner junctions. | Slow MOS raise R_X and fast passives raise the crossover, so the X pole sits closest to the crossover there. The sink pair and its route add about 27 fF at in and the dcc block about 22 fF at each W. In the ac runs another 27 fF at in added 0.57 points of overshoot and another 22 fF at outn 0.22 points. | R_zf is 2.4 kOhm, 0.7 um wide at the same length, which moves the zero from about 560 to 390 MHz: 7.65 % in the step. In the ac runs the overshoot fell from 10.2 to 7.4 % for 2.7 % of bandwidth at slow_hot, while a larger C_Zf cost about four times the bandwidth for the same damping. The row overshoot_5k_wells judges the case in `make wells`. |

## Sign-off runs

| Failure | Cause | Fix |
|---|---|---|
| The build of a planted fault failed in a whole run of `signoff/tia.toml` on the working tree of commit 856f9b1 | The kit's PCell library writes and deletes a temporary file while it loads, and another process on the machine loaded the same library at that moment. The project draws one layout at a time. | The faults were built and caught in the clean-clone CI runs of commits ffbbe39 and fda6b82. Since commit 8e3c108 each layout script gives the library a temporary folder of its own (`layout/primitives.py`), so scripts can run at once. |
| The model bench gave no value at any corner in the clean-clone CI run of commit ffbbe39, so `signoff/tia.toml` ended SIGNOFF FAIL while every other row was met | The bench's command simulates the cells that its `cell` key lists, through $SIGNOFF_NETLIST, and tia_top now instantiates dcc and sink, which that list lacked ("unknown subckt: xdut.xsink"). The benches that were run one at a time while designing did not include the model bench. | The model bench lists tia_core, bias, dcc and sink (commit fda6b82). |
| dcc_settle gave no value at slow_cold in the clean-clone CI run of commit 055de43 (timestep too small at 0.68 us of the 5 kOhm power-up, on the well junction at in) | The bench photodiode is a current source with no junction of its own, so its 100 uA charged in to 12.8 V while the supply ramped, into the edge breakdown of the well junctions there. Which shunt let the transient through depended on the netlist: 1 TOhm stalled it before, 1000 TOhm after R_zf changed. | dcc_settle gives the photodiode its forward junction, so the anode stays within a diode drop of its cathode, and reads 43.9, 44.2, 51.6 and 43.0 us, as in the CI run of commit c633b13 (`signoff sim signoff/tia.toml dcc_settle` on the working tree of the fix). The same junction in the shared fixture (commit 50d4c5e) broke the operating point of dcc_wcap at slow_cold in the next CI run, so the other benches, whose anode stays below vpd, keep the fixture without it. |
