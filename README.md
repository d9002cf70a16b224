# OFCC transimpedance front end

This IP is the pseudo-differential transimpedance front end for the photodiode input of an optical-link receiver in IHP SG13G2. Two operational floating current conveyors (OFCC) work as current-feedback transimpedance amplifiers. The main one takes the photodiode at its X input. The replica carries a cap_cmim dummy equal to the photodiode capacitance, so ripple from the shared 3.3 V SerDes rail and common-mode disturbances cancel in the differential output. Gains of 2 kOhm and 5 kOhm come from rppd feedback strings switched by static pins. Every device is sg13_hv, and the block runs from 3.0 to 3.6 V over -40 to 85 C.

```
          vpd (quiet bias)
           |                 |
      photodiode        dummy 0.5 pF (cap_cmim)
           |                 |
  in ------+                 +------ xr
           |                 |
           +-- sink pair: 10 units at in, 10 dummies at xr (gates at vss)
           |        ^ vi (sink gates)    |
 +- tia_core, drawn and extracted --------------+
 |   +-----X-----+     +-----X-----+            |
 |   Y main OFCC |     | replica   Y            |
 |   | W   Z  ZC |     | ZC  Z   W |            |
 |   +-+---+--+--+     +--+--+---+-+            |
 |     |   |  +-> zcm  zcr <-+ |   |            |
 |   tia_fb (2k/5k, Cc)   tia_fb (2k/5k, Cc)    |
 |     |    fbn                 fbp |           |
 +-----|-----|------------------|---|-----------+
       |     |                  |   |
     outn ---+ strap    strap  +--- outp
       |  ^                        ^ |
       |  +--- vref (to both Y) ---+ |
       |             |               |
       |           bias <-- iref     |      iref: 50 uA into the pin
       |             | vbn           |      sel2k, sel5k, dcc_en: static pins
       +---> dcc: OTA, C_I, clamp <--+
                |            |
   vi to the sink gates      copy unit --> pmos mirror --> rssi (I_sink / 10)
```

A photocurrent into `in` raises `outp - outn` by the transimpedance. Both outputs drive the limiting stage of the receiver through its AC coupling. The drawn core holds both OFCCs and their feedback networks. The bias block, the replica's dummy capacitor, the straps from each W to the head of its feedback string, and the well junctions at X and W (see below) are in `ip/tia_top.spice` and stay schematic.

The second version adds the average photocurrent cancellation loop. With `dcc_en` high and a gain selected, the OTA of the dcc block integrates `outp - outn` on C_I into vi, and vi drives the sink units at `in` until the sink carries the average photocurrent, so the main half stays at the operating point of the replica. The transimpedance becomes a band-pass whose low corner is under 30 kHz, and `rssi` sources a tenth of the sink current, a copy of the average photocurrent. The dummy units at `xr` give the replica the same capacitance. The sink pair and the dcc block are schematics in `ip/tia_top.spice` with estimated wire loads, not drawn yet.

## Results

The table is the datasheet's. Its figures come from the clean-clone CI run of commit fda6b82 (`bash .ci/run` with an empty HOME, exit 0, 24.4 minutes on 8 cores), in which `signoff run signoff/tia.toml` simulated the extracted core of tia_core with the bias block, the dcc block and the sink pair as schematics in every bench, and the model bench fitted the OFCC model at each corner. "extracted" in the column "source" means that netlist. The rows of the specification run with dcc_en low, and those of the cancellation loop with dcc_en high. Offset, supply rejection, dcc_vos, dcc_psrr and rssi_err are the worst of 20 fixed-seed mismatch samples at each corner. The run of commit ffbbe39 before it gave the same figures in every row but the model's, whose bench failed there (`doc/design_failures.md`).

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

The rows of the second version are the project's own, in `signoff/tia.toml` at the corners of the lock. Where a row covers both settings, the figure is the worse one.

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
| dcc_settle: acquisition after power-up, to 250 uA and to 20 uA (us) | at most 200 | extracted | 40.0 | 39.5 | 47.9 | 40.0 |
| dcc_pm: phase margin of the loop at 20 and 250 uA (deg) | at least 60 | extracted | 83.0 | 82.9 | 83.8 | 82.9 |
| dcc_off: sink current with both selects low, dcc_en high (uA) | at most 0.1 | extracted | 0.00004 | 0.0000001 | 0.00007 | 0.0026 |
| rssi_err: tracking error of rssi from 10 to 250 uA (%) | at most 10 | extracted | 8.76 | 7.51 | 7.47 | 9.96 |

dcc_range sweeps the average current up to 1 mA, four times the row; where `outp - outn` stays within the window to the end, the figure is the end of the sweep, a lower bound. dcc_vos is the amplifier's own offset at 0 uA, where the loop sinks nothing; at 100 uA the residual is the OTA's offset, at most 3.0 mV. rssi_err is met with 0.04 points to spare at fast_hot (sample 6, 2 kOhm at 60 uA), where that sample's amplifier offset over 2 kOhm is the floor that the plan's review names (D1 in `doc/design_review.rst`); the open items below carry it as a risk. The planted slip of the loop, the OTA's inputs swapped, is caught by dcc_pm, which reads -96.2 to -97.1 deg with it.

Figures in bold miss a stretch row, which gates nothing, and both stretch rows are listed in `signoff/pending`. The model's rows marked "project row" gate nothing, and bw_error_pct is the specification's row model_bw, the worse of the two codes' errors. The specification asks for supply rejection, offset and power on the schematic. They are taken here on the extracted core, which holds those rows to the same limits. The core alone is bench core of `signoff/tia_core.toml`, and the headroom row is judged in `signoff/tia_headroom.toml` on the schematic, because its bench probes devices by name. In that run all three configurations ended SIGNOFF PASS: `signoff/tia.toml` with its three planted faults caught (the swapped switches by the ratio row, Cc at twice its area by bw_2k and the OTA's inputs swapped by dcc_pm), `signoff/tia_core.toml` with DRC, LVS, the core's row and the layout fault, and `signoff/tia_headroom.toml`.

signoff prints "met on the schematic" beside every row of `signoff/tia.toml`, because the bias block, the dcc block and the sink pair have no layout. Each run's `cells.spice` holds tia_core as Magic extracted it, and `signoff/pending` lists the label as a tool item. signoff also notes that in the dcc_pm bench at slow_cold and in two rssi samples at slow_cold an operating point converged only through ngspice's transient fallback. In dcc_pm that is the first point of the DC sweep that finds the balance (vi at 0.3 V with 250 uA into the open amplifier), and the held point that the loop gain is read at is checked to lie within 5 mV of balance. In rssi it is the dark operating point at the start of a sweep, outside the range that the row judges; every later point of the sweep is a converged DC solution.

The model predicts the bandwidth of both codes 1.2 to 2.4 % under the transistors at the four corners in this run, and 1.2 to 2.7 % under them at the five crossings (`make model-crossings` on commit 2b897cd, before the wire loads and the loop, `doc/crossings.md`). `make records` on commit 2b897cd compares it with the extracted core over photodiode capacitances of 0.2 to 1 pF, over the noise sweep and with both selects high (`doc/model_records.md`): bandwidth within 3.7 % and overshoot within 1.1 points everywhere, while its noise density is up to 20 % high below 100 kHz, which `signoff/pending` lists. The model has no cancellation loop yet.

### Moves of the locked rows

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

The margins that the architecture budgets hold on the extracted core at every corner: bandwidth at least 132 MHz, noise at most 90 nA, overshoot at most 8.5 % and phase margin at least 55 deg. The bandwidth margin is the tightest (133.2 MHz at slow_hot, 5 kOhm, and 132.2 MHz at 100 uA in the cancelling mode). At the crossings of the ranges, run outside CI, every row holds, and the 5 kOhm overshoot at ss_bcs_hot (8.84 %, or 9.56 % with the inner well junctions) is the one figure past a margin (`doc/crossings.md`, `doc/well_junctions.md`).

## Running it

You need the tools below on PATH, and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`).

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and mismatch sample, DRC and LVS of the drawn core and the planted faults, and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | every bench, with the kit's OSDI models |
| KLayout | draws the core from the kit's PCells (`klayout -zz -r`) |
| Magic, Netgen | extraction and LVS, run by `signoff` |
| Python 3 with venv | the measurement code (numpy, scipy), its tests (pytest), the plots (matplotlib) and the layout checks and picture (the klayout package from PyPI), installed by `make setup` |

Set up the Python environment, then run the tests and the whole sign-off:

```
make setup
make check
```

`make check` runs the tests, draws the core, runs the project's own LU.b check on it (`make latchup`) and then `signoff run` on every configuration in `signoff/`, one after another:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/tia.toml` | models | every row of the specification on the extracted core, the rows of the cancellation loop, the model bench and its row, and the planted switch, Cc and OTA-input faults |
| `signoff/tia_core.toml` | analog | DRC and LVS of the drawn core, its 5 kOhm bandwidth extracted, and the planted layout fault |
| `signoff/tia_headroom.toml` | models | the project's headroom row on the schematic |

`bash .ci/run` runs `make check` from a clean clone and prints the open items at the end. On 8 cores the CI run of commit fda6b82 took 24.4 minutes (1464 s), of which the spec check of `signoff/tia.toml` took 1251 s and its three faults 102 s. DRC of the core took 8 s and LVS 2 s in that run. The cancellation loop's benches more than doubled the spec check, which took 517 s in the CI run of commit 92672e7.

While you design, `make bench BENCH=step CORNER=fast_hot` runs one bench at one corner through `signoff sim`. Add `CONFIG=signoff/tia_headroom.toml` for the op bench. These runs are made outside CI and recorded in `doc/`:

| Command | Record |
|---|---|
| `make offset200` | 200 offset samples at slow_cold (`doc/offset200.md`) |
| `make crossings` | ac, step and loop on the extracted core and op on the schematic, at the crossings of the ranges (`doc/crossings.md`) |
| `make wells` | ac, step and loop on the extracted core with the inner well junctions (`doc/well_junctions.md`) |
| `make contributions` | the noise of every device, on the schematic (`doc/noise_contributions.md`) |
| `make model-crossings` | the model bench at the five crossings (`doc/crossings.md`) |
| `make dcc-budgets` | the budgets of the cancellation loop at the CI corners: slew, headroom, capacitance, common-mode range, noise shares and offset (`doc/dcc_budgets.md`) |
| `make records` | the model against ac, step, noise and loop on the extracted core at the CI corners, over the photodiode capacitance and with both selects high (`doc/model_records.md`). `make records-doc` writes the record again from the last run. |
| `make plots`, `make layout-png` | the datasheet's curves and the layout picture |

## Blocks

| File | Block |
|---|---|
| `ip/ofcc.spice` | OFCC: class-AB translinear Y-to-X follower, cascoded Z mirrors with source degeneration and a quarter-size Z-copy leg, fixed Z capacitor with its zero resistor, class-AB Z-to-W buffer |
| `ip/tia_fb.spice` | feedback network: 2 kOhm (4 units) and 5 kOhm (10 units) rppd strings, a switch at the X end of each, Cc with its zero resistor and switch |
| `ip/tia_core.spice` | main and replica OFCC with their feedback networks, the drawn block |
| `ip/bias.spice` | cascoded mirrors from iref for every OFCC current source, and vref from a replica of the follower stack |
| `ip/sink.spice` | the sink pair: 10 nmos units with rppd degeneration at in and 10 equal dummy units at xr, gates at vss |
| `ip/dcc.spice` | the cancellation loop: the OTA (a follower and a long device sharing a source on each side, behind 48 kOhm isolation resistors, with more bias at 2 kOhm), C_I of 10 pF, the clamp of vi, the copy unit and the pmos mirror to rssi |
| `ip/tia_top.spice` | tia_core, bias, the sink pair, dcc, the replica's dummy capacitor, the W straps, the wire loads of what is not drawn and the well junctions at X and W |
| `layout/` | the script that draws tia_core, and the project's own LU.b check |
| `bench/` | one ngspice deck per figure, the bench photodiode, the limiting stage, the front-end loads and the configurations run outside CI |
| `measure/` | the measurement code that the decks' post scripts run, see `measure/README.md` |
| `model/` | the OFCC model, its fits and the model bench that characterises the OFCC inside tia_core, see `model/README.md` |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design failure notes, records of the outside-CI runs, plots |

## Layout

![Layout of tia_core](doc/layout.png)

`make layout` runs `layout/tia_core.py` through `klayout -zz -r`. The script places the kit's PCells, straps them by hand-written coordinates and writes `build/layout/tia_core.gds`. It stops if a PCell comes out at the wrong size, and it prints every well that is tied to a signal, whose sizes the well junctions in `ip/tia_top.spice` take (see `doc/well_junctions.md`). `signoff extract signoff/tia_core.toml tia_core` writes the extracted netlist to `build/extracted/tia_core.spice` in a few seconds.

The core is 148.9 um wide and 81.1 um high (12068 um2). The main half is drawn on the left and the replica mirrors it on the right, except where the two halves share a common centroid:

- At the centre, the nmos followers and X outputs of both halves alternate finger by finger in one row with a dummy at each end. The pmos followers and X outputs sit above it in two cross-coupled quads of wells, so that in and xr carry the same well capacitance, and the X-stage pmos sources sit above the quads. The feedback switches are below the row.
- Next to the centre is each half's Z column. The pmos Z mirror is level with the input row and the nmos Z mirror with the quads. Each has its input, Z and quarter Z-copy legs interdigitated between dummies, and its source resistors on its outer side. R_zf lies between the two mirrors, C_Zf over the pmos mirror and Cc over the nmos mirror, so the Z route stays within the column.
- The W buffer is outermost, its nmos in one row with the Cc switch and its pmos in three wells above (bp, W and vdd). R_cc lies below the buffer, between the Cc plate and its switch.
- The 28 rppd units of both halves' strings form one row at the bottom, symmetric about the centre, with a dummy at each end. Each string runs from one end of the row to the other with its jumpers alternately above and below, so the jumpers of the two strings are alike.

Every device strip goes on Metal1 to a Metal2 track, Metal3 risers join the tracks, and Metal4 carries the supply rails and the bias buses. X, Z and the mirror gates dp and dn are drawn at the least width. The extraction puts this wiring capacitance on the nodes that set the loops, summed over every capacitor of the extracted netlist at the node, to ground and to other nets (main and replica, commit 75b6cea):

| Node | Wiring (fF) |
|---|---|
| X (in, xr) | 33.5, 32.0 |
| Z | 22.4, 21.6 |
| W (outn, outp) | 30.8, 30.7 |
| dp | 18.3, 20.7 |
| dn | 23.9, 24.9 |

The extraction holds no junction between an n-well and the substrate. The wells that are tied to X and W carry theirs as ddnwpsub diodes in tia_top, sized from the drawn wells, and those on the inner nodes np and bp are covered by `make wells` alone.

## Ports of tia_top

| Port | Direction | Function |
|---|---|---|
| in | input | photodiode anode, X of the main OFCC |
| outn | output | W of the main OFCC |
| outp | output | W of the replica OFCC |
| zcm, zcr | output | Z-copy currents of the main and the replica |
| rssi | output | signal strength: a tenth of the sink current, out of the pin into a load to vss of up to 20 kOhm |
| sel2k, sel5k | input | static 0 or vdd, each selects its feedback string |
| dcc_en | input | static 0 or vdd; high closes the average photocurrent cancellation loop |
| iref | input | 50 uA reference current into the pin |
| vpd | input | return of the dummy capacitor, tied to the photodiode cathode bias |
| vdd, vss | supply | 3.0 to 3.6 V, ground |

Drive the selects and dcc_en as static levels, each through its own driver (the benches use 1 kOhm), and load rssi with at most 20 kOhm to vss (the benches use 20 kOhm of rppd). Cc is enabled by sel2k inside tia_top.

| sel2k | sel5k | dcc_en | Mode |
|---|---|---|---|
| 0 | vdd | 0 | 5 kOhm, the mode of the specification's rows |
| vdd | 0 | 0 | 2 kOhm, the mode of the specification's rows |
| vdd | vdd | 0 | about 1.43 kOhm, not specified and not characterised with the loop |
| 0 | 0 | 0 or vdd | the OFCC's loop open, for characterising it; the clamp holds vi at vss, so the sink stays off |
| one or both high | as the row above | vdd | the gain of the selects, with the average photocurrent cancelled and reported on rssi |

With dcc_en low, or with both selects low, a clamp in the dcc block holds vi within a few mV of vss (1.2 mV at most with both selects low, dcc_off in the CI run of commit fda6b82), so the sink carries no current and rssi reads zero. The clamp also holds with both selects low because the cancellation loop around the open OFCC would cross over near 2 MHz with about 20 deg of margin. The loop sinks current only: it cancels a photocurrent into `in` and leaves a negative offset of the amplifier where it is, with vi at vss. rssi reads the sink current, which is the average photocurrent plus the amplifier's offset over R_F (by the plan's estimate up to about 4 uA at 5 kOhm and 10 uA at 2 kOhm), so it is a measure of the light within 10 % above 60 uA and within 6 uA below.

## Open items

`signoff/pending` lists every figure not yet met and every part not yet built, with its reason, and CI prints it at the end of every run. It holds the model's noise split, which is ill-posed (see `model/README.md`), the two stretch rows that are missed, and three items where the sign-off or the kit cannot serve the design:

- LU.b. The kit's deck passes an N+ area that only touches the ties grown by 20 um, so `layout/latchup.py` measures every point of N+ active outside NWell on the drawn core and fails unless none lies more than 20 um from a tie. It runs in `make check` and is tested on small drawn cases in `tests/test_latchup.py`. The worst point of the drawn core lies 12.35 um from a tie.
- The n-well junctions, which the extraction leaves out (see Layout).
- The label "schematic" that signoff gives the figures of the extracted core (see Results).

It also lists what the second version has not built yet: the sink pair, the dcc block and the bias block are not drawn, so tia_top is not extracted whole; the model has no cancellation loop and the datasheet no curves of the cancelling mode; the third gain code is not characterised with the loop; and the loop's benches have not been run at the crossings of the ranges.

Budgets of the cancellation loop that are missed or thin, which no row judges (`doc/dcc_budgets.md`, `make dcc-budgets` on commit 92bef0c, with the loop on the schematic and tia_core extracted):

- The dcc block draws 54 uA at 5 kOhm and 67 uA at 2 kOhm at 250 uA (tt), against 50 uA. The copy leg and the rssi output carry 25 uA each there; the plan does not say whether the rssi current counts.
- Power-up at 2 kOhm slews vi at 37 to 41 mV/us, under 65 mV/us, because the OTA is not at full input there; dcc_settle holds the acquisition at 48 us or less (CI run of commit fda6b82).
- The step from 250 to 20 uA slews vi at 65.8 mV/us at slow_hot, 1 % over the budget.

Risks:

- rssi_err has 0.04 points of margin at fast_hot (9.96 %, sample 6, 2 kOhm, CI run of commit fda6b82, loop on the schematic). The floor is the amplifier's offset over R_F, which the plan allows for. The figure moves with the mismatch draw, and the draws of all 20 seeds change whenever devices are added to the netlist (see the moves of the locked rows), so a later netlist may miss it. A copy unit whose drain is held at the voltage of X would take out the copy's own error, up to 1.5 % of reading by a schematic run made while the units were sized and not committed (noted in `ip/sink.spice`).
- The OTA's 1/f corner, which the plan asks to keep under 2 kHz, was not measured on its own. dcc_noise, which integrates from 1 kHz, includes its effect, as does the dcc block's noise share (11.9 to 15.4 nA against 20 nA, `make dcc-budgets`).

The specification's wide-metal spacing rules (Metal1 to Metal5 and TopMetal2) are in the kit's KLayout deck, which the sign-off's DRC runs on the drawn core at every landing, so no second check is written for them.
