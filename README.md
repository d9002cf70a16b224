# OFCC transimpedance front end

This IP is the pseudo-differential transimpedance front end for the photodiode input of an optical-link receiver in IHP SG13G2. Two operational floating current conveyors (OFCC) work as current-feedback transimpedance amplifiers. The main one takes the photodiode at its X input. The replica carries a cap_cmim dummy equal to the photodiode capacitance, so ripple from the shared 3.3 V SerDes rail and common-mode disturbances cancel in the differential output. Gains of 2 kOhm and 5 kOhm come from rppd feedback strings switched by static pins. Every device is sg13_hv, and the block runs from 3.0 to 3.6 V over -40 to 85 C.

```
          vpd (quiet bias)
           |                 |
      photodiode        dummy 0.5 pF (cap_cmim)
           |                 |
  in ------+                 +------ xr
           |                 |
     +-----X-----+     +-----X-----+
 +-->Y main OFCC |     | replica   Y<--+
 |   | W   Z  ZC |     | ZC  Z   W |   |
 |   +-+---+--+--+     +--+--+---+-+   |
 |     |   |  +-> zcm  zcr <-+ |   |   |
 |   tia_fb (2k/5k, Cc)   tia_fb (2k/5k, Cc)
 |     |                           |   |
 |   outn                        outp  |
 +---------------- vref ---------------+
                    |
                  bias <-- iref (50 uA)          sel2k, sel5k: static pins
```

A photocurrent into `in` raises `outp - outn` by the transimpedance. Both outputs drive the limiting stage of the receiver through its AC coupling.

## Results

Every figure below comes from the schematic (tia_core and bias as transistors, nothing extracted yet). They were made by the CI run of commit 0271f09, `signoff run signoff/tia.toml`, which ended SIGNOFF OPEN because the model row is not built. Offset and supply rejection are the worst of 20 fixed-seed mismatch samples at each corner.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| ratio of 5 kOhm to 2 kOhm at 1 MHz | 2.425 to 2.575 | 2.498 | 2.499 | 2.496 | 2.496 |
| bandwidth, 2 kOhm (MHz) | at least 120 | 183.1 | 139.2 | 132.7 | 236.5 |
| bandwidth, 5 kOhm (MHz) | at least 120 | 188.8 | 140.7 | 138.6 | 246.7 |
| input-referred noise, 5 kOhm (nA rms) | at most 100 | 83.5 | 71.9 | 88.4 | 92.5 |
| settling to 1 %, 2 kOhm (ns) | at most 15 | 5.06 | 5.15 | 5.08 | 5.07 |
| settling to 1 %, 5 kOhm (ns) | at most 15 | 3.32 | 5.45 | 4.96 | 4.72 |
| overshoot, 2 kOhm (%) | at most 10 | 1.44 | 0.01 | 0.10 | 7.37 |
| overshoot, 5 kOhm (%) | at most 10 | 0.77 | 0.00 | 0.00 | 7.61 |
| 10 MHz supply rejection (dB) | at least 30 | 48.4 | 40.3 | 39.1 | 46.9 |
| differential offset, 5 kOhm (mV) | at most 40 | 29.7 | 30.4 | 28.0 | 27.9 |
| power at 3.3 V, 27 C (mW) | at most 20 | 4.54 | | | |
| PRBS7 eye at the limiting stage (%) | at least 50 | 97.8 | 97.7 | 97.2 | 95.4 |
| worst phase margin of four loops (deg) | at least 45 | 66.3 | 69.1 | 68.2 | 60.9 |
| THD, 100 uA pp at 10 MHz (dBc), stretch | at most -40 | -58.9 | -41.8 | -40.3 | -61.8 |
| noise, stretch (nA rms) | at most 70 | 83.5 | 71.9 | 88.4 | 92.5 |
| least V_DS - V_DS,sat, project row (mV) | at least 100 | 176 | 159 | 129 | 129 |
| model bandwidth error (%) | at most 10 | not built | | | |

The noise stretch row is missed at every corner. It gates nothing, and it is listed in `signoff/pending` with the model row, the layout and the other parts not built yet. The extracted figures that the specification asks for will replace these once the core is drawn.

## Running it

You need the tools below on PATH, and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`).

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and mismatch sample and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | every bench, with the kit's OSDI models |
| Python 3 with venv | the measurement code (numpy, scipy), its tests (pytest) and the plots (matplotlib), installed by `make setup` |
| KLayout, Magic, Netgen | the layout of the core: KLayout draws it, Magic extracts it and Netgen matches it to the schematic |

Set up the Python environment, then run the tests and the whole sign-off:

```
make setup
make check
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, one after another:

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/tia.toml` | models | every row of the specification, on the drawn core once its layout key is set |
| `signoff/tia_core.toml` | analog | DRC and LVS of the drawn core, and its 5 kOhm bandwidth extracted |
| `signoff/tia_headroom.toml` | models | the project's headroom row, always on the schematic, because the op bench probes devices by their schematic names |

`bash .ci/run` runs `make check` from a clean clone and prints the open items at the end. While you design, `make bench BENCH=step CORNER=fast_hot` runs one bench at one corner through `signoff sim`. Add `CONFIG=signoff/tia_headroom.toml` for the op bench. Three runs are made outside CI and recorded in `doc/`: `make offset200` (200 offset samples at slow_cold), `make crossings` (the short benches at the crossings of the ranges) and `make contributions` (the noise of every device).

## Blocks

| File | Block |
|---|---|
| `ip/ofcc.spice` | OFCC: class-AB translinear Y-to-X follower, cascoded Z mirrors with a quarter-size Z-copy leg, fixed Z capacitor, class-AB Z-to-W buffer |
| `ip/tia_fb.spice` | feedback network: 2 kOhm (4 units) and 5 kOhm (10 units) rppd strings, a switch at the X end of each, Cc with its own switch |
| `ip/tia_core.spice` | main and replica OFCC with their feedback networks, the drawn block |
| `ip/bias.spice` | cascoded mirrors from iref for every OFCC current source, and vref from a replica of the follower stack |
| `ip/tia_top.spice` | tia_core, bias and the replica's dummy capacitor |
| `layout/` | the script that draws tia_core, and the project's own LU.b check |
| `bench/` | one ngspice deck per figure, the bench photodiode, the limiting stage and the front-end loads |
| `measure/` | the measurement code that the decks' post scripts run, see `measure/README.md` |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design failure notes, plots |

## Layout

`make layout` runs `layout/tia_core.py` through `klayout -zz -r`. The script places the kit's PCells, straps them by hand-written coordinates and writes `build/layout/tia_core.gds`. It stops if a PCell comes out at the wrong size, and it prints every well that is tied to a signal, whose sizes the well junctions in `ip/tia_top.spice` take (see `doc/well_junctions.md`). `signoff/tia_core.toml` holds the GDS to the kit's DRC deck and to LVS, and `signoff/tia.toml` simulates the extracted core in every bench. `signoff extract signoff/tia_core.toml tia_core` writes the extracted netlist to `build/extracted/tia_core.spice` in a few seconds.

The core is 148.9 um wide and 81.1 um high. The main half is drawn on the left and the replica mirrors it on the right, except where the two halves share a common centroid:

- At the centre, the nmos followers and X outputs of both halves alternate finger by finger in one row with a dummy at each end. The pmos followers and X outputs sit above it in two cross-coupled quads of wells, so that in and xr carry the same well capacitance, and the X-stage pmos sources sit above the quads. The feedback switches are below the row.
- Next to the centre is each half's Z column. The pmos Z mirror is level with the input row and the nmos Z mirror with the quads. Each has its input, Z and quarter Z-copy legs interdigitated between dummies, and its source resistors on its outer side. R_zf lies between the two mirrors, C_Zf over the pmos mirror and Cc over the nmos mirror, so the Z route stays within the column.
- The W buffer is outermost, its nmos in one row and its pmos in three wells above (bp, W and vdd).
- The 28 rppd units of both halves' strings form one row at the bottom, symmetric about the centre, with a dummy at each end. Each string runs from one end of the row to the other with its jumpers alternately above and below, so the jumpers of the two strings are alike.

Every device strip goes on Metal1 to a Metal2 track, Metal3 risers join the tracks, and Metal4 carries the supply rails and the bias buses. X, Z and the mirror gates dp and dn are drawn at the least width. Every N+ active area lies within 12.4 um of a substrate tie (`make latchup`).

The extraction puts this wiring capacitance on the nodes that set the loops, summed over every capacitor of the extracted netlist at the node, to ground and to other nets (main and replica):

| Node | Wiring (fF) |
|---|---|
| X (in, xr) | 33.5, 32.0 |
| Z | 22.7, 21.9 |
| W (outn, outp) | 30.8, 30.7 |
| dp | 18.3, 20.7 |
| dn | 23.9, 25.0 |

The figures below come from the extracted core with the well junctions, at commit e9da90e, by `signoff sim signoff/tia.toml BENCH --corner C` (offset with `--samples 20`) and, for the crossing ss_bcs_hot, by `signoff sim bench/outside_ci.toml step loop --corner ss_bcs_hot`.

| Row | Limit | slow_cold | slow_hot | fast_hot | ss_bcs_hot |
|---|---|---|---|---|---|
| ratio of 5 kOhm to 2 kOhm | 2.425 to 2.575 | | 2.497 | 2.496 | |
| bandwidth, 2 kOhm (MHz) | at least 120 | | 133.3 | 230.3 | |
| bandwidth, 5 kOhm (MHz) | at least 120 | | 132.4 | 228.1 | |
| noise, 5 kOhm (nA rms) | at most 100 | | | 88.8 | |
| settling to 1 %, 2 kOhm (ns) | at most 15 | | 4.73 | 5.27 | 6.06 |
| settling to 1 %, 5 kOhm (ns) | at most 15 | | 4.82 | 5.08 | 5.88 |
| overshoot, 2 kOhm (%) | at most 10 | | 0.75 | 8.48 | 8.27 |
| overshoot, 5 kOhm (%) | at most 10 | | 0.26 | 7.22 | 8.77 |
| worst phase margin (deg) | at least 45 | | 67.3 | 60.3 | 60.3 |
| differential offset, worst of 20 (mV) | at most 40 | 20.8 | | | |

The core alone (`signoff/tia_core.toml`, bench core) gives 132.4 MHz at slow_hot.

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

`signoff/pending` lists every figure not yet met and every part not yet built, with its reason. CI prints it at the end of every run.
