# OFCC transimpedance front end, datasheet

The front end converts the current of a photodiode into a differential voltage for the limiting amplifier of an optical-link receiver. It is built in IHP SG13G2 from sg13_hv devices, rppd resistors and cap_cmim capacitors, and runs from one 3.0 to 3.6 V rail over -40 to 85 C. The figures of every specified row, at every corner, are in the results table of the README, each marked by the netlist that made it. The rows of the specification and the curves below come from the extracted core of tia_core, with the bias block on the schematic, in the clean-clone CI runs of commits 75b6cea and 121e28d, which gave the same figures.

## Operation

Each half is an operational floating current conveyor (OFCC) closed as a current-feedback transimpedance amplifier. The photocurrent enters X, the low-impedance input of the class-AB translinear follower. The output pair of that follower passes the X current into two cascoded mirrors, whose outputs meet at the high-impedance Z node. A class-AB buffer copies Z to W, and the feedback string returns W to X. The loop crossover is set by the feedback resistance and the Z capacitance, so the bandwidth changes little between the two gain settings.

The main half takes the photodiode, and the replica half takes a cap_cmim dummy of the same 0.5 pF. Ripple on vdd and common-mode disturbances reach both halves alike and cancel in `outp - outn`. A photocurrent flowing into `in` raises `outp - outn`.

| Gain code | sel2k | sel5k | Transimpedance |
|---|---|---|---|
| 2 kOhm | vdd | 0 | 2 kOhm string and its switch, Cc enabled |
| 5 kOhm | 0 | vdd | 5 kOhm string and its switch |
| both | vdd | vdd | about 1.43 kOhm, not specified |
| open | 0 | 0 | loop open, for characterisation only |

Drive the select pins as static levels. The switches sit at the X end of each string, at the virtual ground, so their resistance does not move with the signal. The 2 kOhm switch is 2.5 times as wide as the 5 kOhm one, so the switch resistance cancels in the 5:2 gain ratio, which needs no trim.

## Bias

Feed 50 uA into `iref`. The bias block mirrors it into every OFCC current source through cascoded lines, with the nmos lines referred to vss and the pmos lines referred and decoupled to vdd. vref, the Y voltage of both halves, comes from a copy of the follower stack and tracks the centre of the X window over process and temperature. Tie `vpd`, the return of the dummy, to the photodiode cathode bias.

## Compensation

The Z node of each OFCC carries a cap_cmim of 10.6 um square (170 fF) in series with a 1.67 kOhm rppd. The resistor puts a zero near 560 MHz (kit values of the rppd and cap_cmim at typical) that offsets the pole of the photodiode capacitance at X, which is what limits the damping of the 5 kOhm loop at fast_hot. In the 2 kOhm setting a further 200 fF (Cc) is switched onto Z through a 1.25 kOhm rppd, which gives Cc about the same zero, so both loops keep a similar margin on the extracted core (61.7 deg or more at every corner). Because the resistors and capacitors move together with the passive corner, the zeros stay near a fixed multiple of the crossover.

## Curves

The transimpedance of `outp - outn` against frequency, at both settings and all four corners, from the ac bench on the extracted core (CI run of commit 75b6cea):

![Transimpedance](transimpedance.png)

The response of `outp - outn` to a 20 uA photocurrent step with 100 ps edges, from the step bench on the extracted core (the same run):

![Step response](step.png)

## Layout

The core (both OFCCs and their feedback networks) is drawn by `layout/tia_core.py` from the kit's PCells, 148.9 um by 81.1 um. It passes the kit's DRC and matches the schematic in LVS. The input devices of both halves sit in common centroid at the centre, each half's Z mirrors and compensation form a column beside it, the W buffers are outermost and the feedback strings of both halves form one interleaved row at the bottom. Drawn by `doc/layout_plot.py` from the GDS of commit 75b6cea:

![Layout of tia_core](layout.png)

Place the bias block near the core and keep vref, the bias lines and the W-to-string straps short. The core's ports are labelled on metal in its top cell.

## Crossings and mismatch

The short benches were also run outside CI at five crossings of the ranges, on the schematic and again on the extracted core, with the results in `doc/crossings.md`. Every row holds there on the extracted core. The 5 kOhm overshoot at ss MOS with bcs passives, 85 C and 3.0 V is the closest figure, 8.8 %, and 9.6 % with the n-well junctions of the inner nodes as well (`doc/well_junctions.md`). The 200-sample offset run at slow_cold is recorded in `doc/offset200.md`, on the schematic before the core was drawn.

## Limits of this version

The figures of the specification's rows come from the extracted core, with capacitance but no wire resistance, and with the n-well junctions at X and W added as diodes, because the extraction leaves them out. The headroom row and the 200-sample offset run come from the schematic. The model of the OFCC is not built, and the stretch rows for noise (70 nA) and THD (-40 dBc) are missed at some corners. All of these are listed in `signoff/pending`. The version has no DC photocurrent cancellation and no signal-strength output.
