# OFCC transimpedance front end

This IP is the pseudo-differential transimpedance front end for the photodiode input of an optical-link receiver in IHP SG13G2. Two operational floating current conveyors (OFCC) work as current-feedback transimpedance amplifiers. The main one takes the photodiode at its X input. The replica carries a cap_cmim dummy equal to the photodiode capacitance, so ripple from the shared 3.3 V SerDes rail and common-mode disturbances cancel in the differential output. Gains of 2 kOhm and 5 kOhm come from rppd feedback strings switched by static pins. An average photocurrent cancellation loop keeps the main half at the operating point of the replica under a received signal's mean current and reports that current on a signal-strength output. Every device is sg13_hv, and the block runs from 3.0 to 3.6 V over -40 to 85 C.

```
          vpd (quiet bias)
           |                 |
      photodiode        dummy 0.5 pF (cap_cmim)
           |                 |
  in ------+                 +------ xr
           |                 |
 +- tia_core (drawn) -------------------------+     bias (drawn) <-- iref, 50 uA
 |   +-----X-----+     +-----X-----+          |       vref, vbn, vbp, vbnc, vbpc
 |   Y main OFCC |     | replica   Y <- vref  |
 |   | W   Z  ZC |     | ZC  Z   W |          |
 |   +-+---+--+--+     +--+--+---+-+          |
 |     |   |  +-> zcm  zcr <-+ |   |          |
 |   tia_fb (2k/5k, Cc)   tia_fb (2k/5k, Cc)  |
 +-----|------------------------------|-------+
     outn                           outp
       |   sink (drawn): 10 units at in, copy unit, 10 dummies at xr
       |        ^ vi                  |
       +---> dcc (drawn): OTA, C_I, clamp <--+
                 |            |
     vi to the sink gates    cd: copy unit -> cascode -> pmos mirror --> rssi (I_sink / 10)
```

A photocurrent into `in` raises `outp - outn` by the transimpedance. Both outputs drive the limiting stage of the receiver through its AC coupling. With `dcc_en` high and a gain selected, the OTA of the dcc block integrates `outp - outn` on C_I into vi, and vi drives the sink units at `in` until they carry the average photocurrent. The transimpedance becomes a band-pass whose low corner is under 30 kHz, and `rssi` sources a tenth of the sink current. The dummy units at `xr` give the replica the same capacitance.

The four leaf cells, tia_core, sink, dcc and bias, are drawn by scripts in `layout/` and simulated as Magic extracts them in every bench of the sign-off. `ip/tia_top.spice` stays a schematic: it places the four cells, the replica's dummy capacitor, the estimated wire loads of the routes between the cells and the well junctions at X and W.

## Ports and modes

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

With dcc_en low, or with both selects low, a clamp in the dcc block holds vi at vss, so the sink carries no current and rssi reads zero. The clamp also holds with both selects low because the cancellation loop around the open OFCC would cross over near 2 MHz with about 20 deg of margin. The loop sinks current only: it cancels a photocurrent into `in` and leaves a negative offset of the amplifier where it is, with vi at vss.

rssi reads the sink current, which is the average photocurrent plus the amplifier's own offset over R_F. A cascode holds the copy unit's drain near X, so the copy works at the sink units' drain voltage. The amplifier's offset, a current of the core's mirror mismatch, is the floor of the reading: at the worst of 20 mismatch samples it reaches 5 uA at 2 kOhm, so rssi misses its 10 % (6 uA below 60 uA) at some corners (see Results).

## Results

Every figure below comes from the clean-clone CI run of commit 61583a2 (`bash .ci/run` with an empty HOME, 21 min 14 s of wall time on 8 cores), in which every bench of `signoff/tia.toml` simulated the four cells as Magic extracted them ("extracted"). The rows of the specification run with dcc_en low, and those of the cancellation loop with dcc_en high. Offset, supply rejection, dcc_vos, dcc_psrr and rssi_err are the worst of 20 fixed-seed mismatch samples at each corner. Where a row covers both gain settings, the figure is the worse one. Figures in bold miss their limit: the two stretch rows gate nothing, and rssi_err is listed in `signoff/pending`.

| Figure | Limit | Source | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| ratio of 5 kOhm to 2 kOhm at 1 MHz | 2.425 to 2.575 | extracted | 2.498 | 2.499 | 2.496 | 2.496 |
| bandwidth, 2 kOhm (MHz) | at least 120 | extracted | 190.8 | 142.0 | 136.8 | 250.3 |
| bandwidth, 5 kOhm (MHz) | at least 120 | extracted | 176.6 | 132.0 | 129.6 | 232.1 |
| input-referred noise, 5 kOhm (nA rms) | at most 100 | extracted | 80.4 | 69.2 | 85.6 | 89.3 |
| settling to 1 %, 2 kOhm (ns) | at most 15 | extracted | 3.45 | 5.65 | 5.47 | 4.60 |
| settling to 1 %, 5 kOhm (ns) | at most 15 | extracted | 3.96 | 6.29 | 5.93 | 4.77 |
| overshoot, 2 kOhm (%) | at most 10 | extracted | 0.12 | 0.03 | 0.03 | 5.92 |
| overshoot, 5 kOhm (%) | at most 10 | extracted | 0.04 | 0.03 | 0.04 | 5.18 |
| 10 MHz supply rejection (dB) | at least 30 | extracted | 51.5 | 41.9 | 40.7 | 46.2 |
| differential offset, 5 kOhm (mV) | at most 40 | extracted | 18.4 | 19.2 | 19.0 | 17.2 |
| power at 3.3 V, 27 C (mW) | at most 20 | extracted | 4.56 |  |  |  |
| PRBS7 eye at the limiting stage (%) | at least 50 | extracted | 97.9 | 96.9 | 96.3 | 96.2 |
| worst phase margin of four loops (deg) | at least 45 | extracted | 68.8 | 72.1 | 70.2 | 62.8 |
| THD, 100 uA pp at 10 MHz (dBc), stretch | at most -40 | extracted | -58.9 | -41.4 | **-39.5** | -62.3 |
| noise, stretch (nA rms) | at most 70 | extracted | **80.4** | 69.2 | **85.6** | **89.3** |
| model bandwidth error, worse code (%) | at most 10 | model against extracted | 1.12 | 1.04 | 0.84 | 1.64 |
| 5 kOhm bandwidth of the core alone (MHz) | at least 120 | extracted | 175.9 | 131.3 | 129.1 | 232.4 |
| least V_DS - V_DS,sat, project row (mV) | at least 100 | schematic | 178 | 161 | 119 | 124 |

| Figure, cancelling mode | Limit | Source | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| dcc_range: largest average current with `outp - outn` within 40 mV (uA) | at least 250 | extracted | 1000 | 1000 | 816 | 1000 |
| dcc_hp: low corner at 20 and 250 uA (kHz) | at most 30 | extracted | 20.3 | 20.8 | 16.9 | 19.5 |
| dcc_bw: bandwidth at 100 uA (MHz) | at least 120 | extracted | 175.7 | 131.1 | 128.9 | 231.1 |
| dcc_eye: PRBS7 eye, 20 uA pp on 100 uA (%) | at least 50 | extracted | 98.4 | 97.5 | 96.9 | 96.8 |
| dcc_noise: input-referred noise at 20 uA, 5 kOhm (nA rms) | at most 100 | extracted | 83.1 | 71.7 | 87.9 | 92.1 |
| dcc_vos: residual `outp - outn` at 0 and 100 uA (mV) | at most 40 | extracted | 18.4 | 19.2 | 19.0 | 17.2 |
| dcc_psrr: 10 MHz supply rejection at 100 uA (dB) | at least 30 | extracted | 41.6 | 41.8 | 41.4 | 38.8 |
| dcc_settle: acquisition within 40 mV after power-up at 100 uA and after steps to 250 uA and to 20 uA (us) | at most 200 | extracted | 43.9 | 44.2 | 51.6 | 43.0 |
| dcc_pm: phase margin of the loop at 20 and 250 uA (deg) | at least 60 | extracted | 81.3 | 81.3 | 82.3 | 81.2 |
| dcc_off: sink current with both selects low, dcc_en high (uA) | at most 0.1 | extracted | 0.0006 | 0.0004 | 0.0007 | 0.0038 |
| rssi_err: tracking error of rssi from 10 to 250 uA (%) | at most 10 | extracted | **11.47** | **10.78** | **10.37** | **11.96** |

| Figure of a drawn cell alone | Limit | Source | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| sink_cap: capacitance that the sink pair adds at in (fF) | at most 25 | extracted | 21.31 | 21.54 | 22.07 | 21.07 |
| dcc_wcap: capacitance that dcc and its route add at each W (fF) | at most 40 | extracted | 21.88 | 21.94 | 21.80 | 22.07 |
| bias_ripple: 10 MHz ripple on the pmos bias lines (dB) | at most -30 | extracted | -32.5 | -32.0 | -32.7 | -32.4 |

dcc_range sweeps the average current up to 1 mA, four times the row, so 1000 is the end of the sweep, a lower bound. The headroom row is judged on the schematic in `signoff/tia_headroom.toml`, because its bench probes devices by name. The specification asks for supply rejection, offset and power on the schematic; they are taken here on the extracted netlist, which holds those rows to the same limits.

In that run `signoff/tia.toml` ended SIGNOFF OPEN, with rssi_err the one failing row and listed in `signoff/pending`, and its three planted faults caught (the swapped switches by the ratio row, Cc at twice its area by bw_2k and the OTA's inputs swapped by dcc_pm on the extracted dcc block). `signoff/tia_core.toml`, `sink.toml`, `dcc.toml`, `bias.toml` and `tia_headroom.toml` ended SIGNOFF PASS, with the planted layout slips of the core, the sink pair and the bias block caught. The run took 7944 s of user time, and its longest run, function at slow_cold, 312 s. That machine is slower than the one that measured commits 85ddd14 and c633b13: there the CI run of commit 48becee, which simulates the netlist of c633b13, took 22 min 28 s and 8475 s of user time, so this commit takes 94 % of its CPU time (`doc/ci_time.md`). The clean-clone CI run of commit 587fbc3 on the same machine, whose netlists and bench settings are those of 61583a2, gave every figure above again, SIGNOFF OPEN for tia with rssi_err listed and SIGNOFF PASS for the rest, in 26 min 36 s of wall time and 10052 s of user time (127 % of 61583a2's), and its longest run, function at fast_hot, took 395 s, over the budget's 6 minutes a run; the same work cost a quarter more CPU time, so the machine, not the design, moved between the two runs.

`doc/row_moves.md` gives how each locked row moved from the first version to this run, and why.

## Running it

You need the tools below on PATH, and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`).

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and mismatch sample, DRC, LVS and extraction of the drawn cells and the planted faults, and holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | every bench, with the kit's OSDI models |
| KLayout | draws the four cells from the kit's PCells (`klayout -zz -r`) |
| Magic, Netgen | extraction and LVS, run by `signoff` |
| Python 3 with venv | the measurement code (numpy, scipy), its tests (pytest), the plots (matplotlib) and the layout checks and pictures (the klayout package from PyPI), installed by `make setup` |

Set up the Python environment, then run the tests and the whole sign-off:

```
make setup
make check
```

`bash .ci/run` does the same from a clean clone and prints the open items at the end. While you design, `make bench BENCH=step CORNER=fast_hot` runs one bench at one corner through `signoff sim`.

## What CI checks

`make check` runs the measurement tests, draws the four cells, runs the project's own LU.b check on each (`make latchup`) and then `signoff run` on every configuration in `signoff/`, one after another:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/tia.toml` | models | every row of the specification and of the cancellation loop, with all four cells extracted, the model bench and its row, and the planted faults in the core (swapped switches, Cc at twice its area) and in dcc (the OTA's inputs swapped) |
| `signoff/tia_core.toml` | analog | DRC and LVS of the core, its 5 kOhm bandwidth, and a planted layout fault (a strap shorting nn of both halves) |
| `signoff/sink.toml` | analog | DRC and LVS of the sink pair, the capacitance that it adds at in (at most 25 fF), and a planted slip of the x route |
| `signoff/dcc.toml` | analog | DRC and LVS of the dcc block and the capacitance that it adds at each W (at most 40 fF) |
| `signoff/bias.toml` | analog | DRC and LVS of the bias block, the 10 MHz ripple that reaches the pmos bias lines (at most -30 dB), and a planted slip of the vbpc route |
| `signoff/tia_headroom.toml` | models | the project's headroom row on the schematic, because its bench probes devices by name |

The specification asks for the latch-up tie distance (LU.b) and the wide-metal spacing rules to be measured by a script of the project's own as well. The spacing rules are in the kit's KLayout deck, which the sign-off's DRC runs on every drawn cell at every landing, so no second check is written for them. LU.b gets one (`layout/latchup.py`, tested in `tests/test_latchup.py`), because the kit's deck passes an N+ area that only touches the ties grown by 20 um.

## Records outside CI

These runs are too long for CI or serve design work. Each writes its record in `doc/`, failures included:

| Command | Record |
|---|---|
| `make proofs` | every bench whose time step, run length or sweep CI shortened, at its earlier setting at fast_hot (`doc/ci_time.md`) |
| `make crossings`, `make dcc-crossings` | the short benches and the benches of the cancellation loop at the five crossings of the ranges (`doc/crossings.md`) |
| `make model-crossings` | the model bench at the five crossings (`doc/crossings.md`) |
| `make records` | the model against ac, step, noise and loop at the CI corners, over the photodiode capacitance and with both selects high (`doc/model_records.md`) |
| `make dcc-budgets` | the budgets of the cancellation loop on the schematics: slew, headroom, capacitance, common-mode range, noise shares and supply current (`doc/dcc_budgets.md`) |
| `make offset200` | 200 offset samples at slow_cold (`doc/offset200.md`) |
| `make wells` | ac, step and loop with the inner well junctions of the core, the 5 kOhm step at ss_bcs_hot held to its own row over 30 mismatch samples (`doc/well_junctions.md`) |
| `make contributions` | the noise of every device, on the schematic (`doc/noise_contributions.md`) |
| `make plots`, `make layout-png` | the datasheet's curves and the layout pictures |

## Blocks

| File | Block |
|---|---|
| `ip/ofcc.spice` | OFCC: class-AB translinear Y-to-X follower, cascoded Z mirrors with source degeneration and a quarter-size Z-copy leg, fixed Z capacitor with its zero resistor, class-AB Z-to-W buffer |
| `ip/tia_fb.spice` | feedback network: 2 kOhm (4 units) and 5 kOhm (10 units) rppd strings, a switch at the X end of each, Cc with its zero resistor and switch |
| `ip/tia_core.spice` | main and replica OFCC with their feedback networks, drawn by `layout/tia_core.py` |
| `ip/sink.spice` | the sink pair: 10 nmos units with rppd degeneration at in, the copy unit, and 10 equal dummy units at xr with their gates at vss, drawn by `layout/sink.py` |
| `ip/dcc.spice` | the cancellation loop: the OTA (a follower and a long device sharing a source on each side, behind 48 kOhm isolation resistors, with more bias at 2 kOhm), C_I of 10 pF, the clamp of vi, the copy's cascode with its level shift from vref, and the pmos mirror to rssi, drawn by `layout/dcc.py` |
| `ip/bias.spice` | cascoded mirrors from iref for every OFCC current source, vref from a replica of the follower stack, and the decoupling of each line, drawn by `layout/bias.py` |
| `ip/tia_top.spice` | the four cells, the replica's dummy capacitor, the W straps, the wire loads of the routes between the cells from the drawn ports' positions, and the well junctions at X and W |
| `layout/` | one drawing script a cell, the primitives that they share, and the project's own LU.b check |
| `bench/` | one ngspice deck per figure, the bench photodiode, the limiting stage, the front-end loads, the cells' fixtures and the configurations run outside CI |
| `measure/` | the measurement code that the decks' post scripts run, see `measure/README.md` |
| `model/` | the OFCC model, its fits and the model bench, see `model/README.md` |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design failure notes, layout, CI time, the moves of the locked rows, records of the outside-CI runs, plots |

## Layout

| tia_core | sink | dcc | bias |
|---|---|---|---|
| ![tia_core](doc/layout.png) | ![sink](doc/layout_sink.png) | ![dcc](doc/layout_dcc.png) | ![bias](doc/layout_bias.png) |

`make layout` runs the four scripts in `layout/` through `klayout -zz -r`. Each places the kit's PCells, straps them by hand-written coordinates, stops if a PCell comes out at the wrong size and writes `build/layout/CELL.gds`. `doc/layout.md` describes each cell's floorplan and matching. In tia_top the sink row sits 2 um below the core, the dcc block 2 um below the sink row and the bias block over the core's left end, and the wire loads of the routes between them are taken from that floorplan.

The wiring is the sum of the capacitors that Magic extracts in each cell, from the layouts of commit d2b4414 that the pictures show.

| Cell | Size (um) | Wiring, extracted (fF) |
|---|---|---|
| tia_core | 148.9 x 81.1 | 1015.3 |
| sink | 146.9 x 32.1 | 179.7 |
| dcc | 189.2 x 94.0 | 869.5 |
| bias | 146.1 x 63.6 | 239.9 |

## Open items

`signoff/pending` lists every figure not yet met and every part not yet built, with its reason, and CI prints it at the end of every run:

- rssi_err, the tracking error of the signal-strength output, misses its 10 % at some corners (see Results). The floor is the amplifier's own offset over R_F, a current of the core's Z-mirror mismatch, which takes 8 to 10 % of the 60 uA floor by itself at the worst of 20 samples. The cascode that holds the copy's drain near X removed the copy's systematic error, and every change of the netlist redraws the samples. A better matched Z mirror or more than one copy unit would be needed.
- The two stretch rows, noise (70 nA) and THD (-40 dBc), are missed at some corners, and the model's split of the OFCC noise is ill-posed (see `model/README.md`). None of these gates anything.
- The model has no cancellation loop yet, and the third gain code (both selects high) is not characterised.
- Two items where the sign-off or the kit cannot serve the design. The kit's LU.b check passes an N+ area that only touches the ties grown by 20 um, so `layout/latchup.py` measures every point instead. Magic's extraction holds no junction between an n-well and the substrate, so the wells tied to X and W carry theirs as diodes in tia_top, sized from the drawn wells (`doc/well_junctions.md`).

Budgets of the cancellation loop that no row judges are recorded in `doc/dcc_budgets.md`. The capacitance at in from the drawn sink pair and its route to the core is about 27 fF, over the plan's 25 fF with wiring, while the sink pair alone meets its 25 fF row. dcc_psrr is 7 to 8 dB lower with the dcc block extracted than on its schematic, a coupling of the supply through the block's wiring that was not traced to one net; the row keeps at least 8 dB of margin.
