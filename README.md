# OFCC transimpedance front end

This IP is the pseudo-differential transimpedance front end for the photodiode input of an optical-link receiver in IHP SG13G2. Two operational floating current conveyors (OFCC) work as current-feedback transimpedance amplifiers. The main one takes the photodiode at its X input. The replica carries a cap_cmim dummy equal to the photodiode capacitance, so ripple from the shared 3.3 V SerDes rail and common-mode disturbances cancel in the differential output. Gains of 2 kOhm and 5 kOhm come from rppd feedback strings switched by static pins. Every device is sg13_hv, and the block runs from 3.0 to 3.6 V over -40 to 85 C.

```
          vpd (quiet bias)
           |                 |
      photodiode        dummy 0.5 pF (cap_cmim)
           |                 |
  in ------+                 +------ xr
           |                 |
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
        ^                            ^
        +--------- vref (to both Y) -+
                    |
                  bias <-- iref (50 uA)          sel2k, sel5k: static pins
```

A photocurrent into `in` raises `outp - outn` by the transimpedance. Both outputs drive the limiting stage of the receiver through its AC coupling. The drawn core holds both OFCCs and their feedback networks. The bias block, the replica's dummy capacitor, the straps from each W to the head of its feedback string, and the well junctions at X and W (see below) are in `ip/tia_top.spice` and stay schematic.

## Results

The table is the datasheet's. Its figures come from the clean-clone CI run of commit 92672e7 (`bash .ci/run` with an empty HOME, exit 0), in which `signoff run signoff/tia.toml` simulated the extracted core of tia_core with the schematic bias block in every bench, and the model bench fitted the OFCC model at each corner. The circuit and layout are those of commit 121e28d, whose CI run gave the same transistor figures to every printed digit. Offset and supply rejection are the worst of 20 fixed-seed mismatch samples at each corner. The column "source" says whether a figure comes from the extracted core, the schematic or the model.

| Figure | Limit | Source | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| ratio of 5 kOhm to 2 kOhm at 1 MHz | 2.425 to 2.575 | extracted | 2.498 | 2.499 | 2.497 | 2.496 |
| bandwidth, 2 kOhm (MHz) | at least 120 | extracted | 191.9 | 144.3 | 139.0 | 249.3 |
| bandwidth, 5 kOhm (MHz) | at least 120 | extracted | 178.0 | 136.3 | 132.9 | 228.4 |
| input-referred noise, 5 kOhm (nA rms) | at most 100 | extracted | 79.9 | 68.7 | 84.9 | 88.8 |
| settling to 1 %, 2 kOhm (ns) | at most 15 | extracted | 3.26 | 5.16 | 4.95 | 4.71 |
| settling to 1 %, 5 kOhm (ns) | at most 15 | extracted | 4.90 | 5.20 | 4.79 | 5.08 |
| overshoot, 2 kOhm (%) | at most 10 | extracted | 0.85 | 0.00 | 0.00 | 6.82 |
| overshoot, 5 kOhm (%) | at most 10 | extracted | 1.28 | 0.00 | 0.29 | 7.31 |
| 10 MHz supply rejection (dB) | at least 30 | extracted | 51.8 | 41.6 | 40.1 | 46.8 |
| differential offset, 5 kOhm (mV) | at most 40 | extracted | 18.0 | 19.4 | 18.3 | 17.1 |
| power at 3.3 V, 27 C (mW) | at most 20 | extracted | 4.54 | | | |
| PRBS7 eye at the limiting stage (%) | at least 50 | extracted | 98.1 | 97.5 | 97.1 | 96.1 |
| worst phase margin of four loops (deg) | at least 45 | extracted | 66.9 | 69.7 | 68.0 | 61.7 |
| THD, 100 uA pp at 10 MHz (dBc), stretch | at most -40 | extracted | -58.9 | -41.3 | **-39.4** | -62.2 |
| noise, stretch (nA rms) | at most 70 | extracted | **79.9** | 68.7 | **84.9** | **88.8** |
| model bandwidth error, worse code (%) | at most 10 | model against extracted | 1.90 | 1.87 | 1.84 | 2.70 |
| bandwidth, 2 kOhm (MHz), project row | | model | 188.2 | 142.3 | 136.8 | 242.6 |
| bandwidth, 5 kOhm (MHz), project row | | model | 175.2 | 133.8 | 130.5 | 224.5 |
| ratio, project row | | model | 2.498 | 2.499 | 2.497 | 2.496 |
| input-referred noise, 5 kOhm (nA rms), project row | | model | 80.9 | 68.9 | 84.7 | 90.9 |
| 5 kOhm bandwidth of the core alone (MHz) | at least 120 | extracted | 178.0 | 136.3 | 132.9 | 228.4 |
| least V_DS - V_DS,sat, project row (mV) | at least 100 | schematic | 178 | 161 | 118 | 124 |

Figures in bold miss a stretch row, which gates nothing, and both stretch rows are listed in `signoff/pending`. The model's rows marked "project row" gate nothing, and bw_error_pct is the specification's row model_bw, the worse of the two codes' errors. The specification asks for supply rejection, offset and power on the schematic. They are taken here on the extracted core, which holds those rows to the same limits. The core alone is bench core of `signoff/tia_core.toml`, and the headroom row is judged in `signoff/tia_headroom.toml` on the schematic, because its bench probes devices by name. In that run all three configurations ended SIGNOFF PASS: `signoff/tia.toml` with both planted circuit faults caught (the swapped switches by the ratio row and Cc at twice its area by bw_2k), `signoff/tia_core.toml` with DRC, LVS, the core's row and the layout fault, and `signoff/tia_headroom.toml`.

signoff prints "met on the schematic" beside every row of `signoff/tia.toml`, because the bias block has no layout. Each run's `cells.spice` holds tia_core as Magic extracted it, and `signoff/pending` lists the label as a tool item.

The model predicts the bandwidth of both codes 1.4 to 2.7 % under the transistors at the four corners and 1.2 to 2.7 % under them at the five crossings (`make model-crossings`, `doc/crossings.md`). `make records` on commit 2b897cd compares it with the extracted core over photodiode capacitances of 0.2 to 1 pF, over the noise sweep and with both selects high (`doc/model_records.md`): bandwidth within 3.7 % and overshoot within 1.1 points everywhere, while its noise density is up to 20 % high below 100 kHz, which `signoff/pending` lists.

The margins that the architecture budgets hold on the extracted core at every corner: bandwidth at least 132 MHz, noise at most 90 nA, overshoot at most 8.5 % and phase margin at least 55 deg. The bandwidth margin is the tightest (132.9 MHz at slow_hot, 5 kOhm). At the crossings of the ranges, run outside CI, every row holds, and the 5 kOhm overshoot at ss_bcs_hot (8.84 %, or 9.56 % with the inner well junctions) is the one figure past a margin (`doc/crossings.md`, `doc/well_junctions.md`).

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
| `signoff/tia.toml` | models | every row of the specification on the extracted core, the model bench and its row, and the planted switch and Cc faults |
| `signoff/tia_core.toml` | analog | DRC and LVS of the drawn core, its 5 kOhm bandwidth extracted, and the planted layout fault |
| `signoff/tia_headroom.toml` | models | the project's headroom row on the schematic |

`bash .ci/run` runs `make check` from a clean clone and prints the open items at the end. On 8 cores the CI run of commit 92672e7 took 10.4 minutes, of which the spec check of `signoff/tia.toml` took 517 s and its two faults 14 s. DRC of the core took 5 s and LVS 2 s in that run.

While you design, `make bench BENCH=step CORNER=fast_hot` runs one bench at one corner through `signoff sim`. Add `CONFIG=signoff/tia_headroom.toml` for the op bench. These runs are made outside CI and recorded in `doc/`:

| Command | Record |
|---|---|
| `make offset200` | 200 offset samples at slow_cold (`doc/offset200.md`) |
| `make crossings` | ac, step and loop on the extracted core and op on the schematic, at the crossings of the ranges (`doc/crossings.md`) |
| `make wells` | ac, step and loop on the extracted core with the inner well junctions (`doc/well_junctions.md`) |
| `make contributions` | the noise of every device, on the schematic (`doc/noise_contributions.md`) |
| `make model-crossings` | the model bench at the five crossings (`doc/crossings.md`) |
| `make records` | the model against ac, step, noise and loop on the extracted core at the CI corners, over the photodiode capacitance and with both selects high (`doc/model_records.md`). `make records-doc` writes the record again from the last run. |
| `make plots`, `make layout-png` | the datasheet's curves and the layout picture |

## Blocks

| File | Block |
|---|---|
| `ip/ofcc.spice` | OFCC: class-AB translinear Y-to-X follower, cascoded Z mirrors with source degeneration and a quarter-size Z-copy leg, fixed Z capacitor with its zero resistor, class-AB Z-to-W buffer |
| `ip/tia_fb.spice` | feedback network: 2 kOhm (4 units) and 5 kOhm (10 units) rppd strings, a switch at the X end of each, Cc with its zero resistor and switch |
| `ip/tia_core.spice` | main and replica OFCC with their feedback networks, the drawn block |
| `ip/bias.spice` | cascoded mirrors from iref for every OFCC current source, and vref from a replica of the follower stack |
| `ip/tia_top.spice` | tia_core, bias, the replica's dummy capacitor, the W straps and the well junctions at X and W |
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
| sel2k, sel5k | input | static 0 or vdd, each selects its feedback string |
| iref | input | 50 uA reference current into the pin |
| vpd | input | return of the dummy capacitor, tied to the photodiode cathode bias |
| vdd, vss | supply | 3.0 to 3.6 V, ground |

sel5k alone gives 5 kOhm and sel2k alone gives 2 kOhm. Both high give about 1.43 kOhm, which is not specified. Both low open the loop. Cc is enabled by sel2k inside tia_top.

## Open items

`signoff/pending` lists every figure not yet met and every part not yet built, with its reason, and CI prints it at the end of every run. It holds the model's noise split, which is ill-posed (see `model/README.md`), the two stretch rows that are missed, and three items where the sign-off or the kit cannot serve the design:

- LU.b. The kit's deck passes an N+ area that only touches the ties grown by 20 um, so `layout/latchup.py` measures every point of N+ active outside NWell on the drawn core and fails unless none lies more than 20 um from a tie. It runs in `make check` and is tested on small drawn cases in `tests/test_latchup.py`. The worst point of the drawn core lies 12.35 um from a tie.
- The n-well junctions, which the extraction leaves out (see Layout).
- The label "schematic" that signoff gives the figures of the extracted core (see Results).

The specification's wide-metal spacing rules (Metal1 to Metal5 and TopMetal2) are in the kit's KLayout deck, which the sign-off's DRC runs on the drawn core at every landing, so no second check is written for them.
