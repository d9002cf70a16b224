# Layout

## tia_core

![Layout of tia_core](layout.png)

`make layout` runs `layout/tia_core.py` through `klayout -zz -r`. The script places the kit's PCells, straps them by hand-written coordinates and writes `build/layout/tia_core.gds`. It stops if a PCell comes out at the wrong size, and it prints every well that is tied to a signal, whose sizes the well junctions in `ip/tia_top.spice` take (see `doc/well_junctions.md`). `signoff extract signoff/tia_core.toml tia_core` writes the extracted netlist to `build/extracted/tia_core.spice` in a few seconds.

The core is 148.9 um wide and 81.1 um high (12068 um2). The main half is drawn on the left and the replica mirrors it on the right, except where the two halves share a common centroid:

- At the centre, the nmos followers and X outputs of both halves alternate finger by finger in one row with a dummy at each end. The pmos followers and X outputs sit above it in two cross-coupled quads of wells, so that in and xr carry the same well capacitance, and the X-stage pmos sources sit above the quads. The feedback switches are below the row.
- Next to the centre is each half's Z column. The pmos Z mirror is level with the input row and the nmos Z mirror with the quads. Each has its input, Z and quarter Z-copy legs interdigitated between dummies, and its source resistors on its outer side. R_zf lies between the two mirrors, C_Zf over the pmos mirror and Cc over the nmos mirror, so the Z route stays within the column.
- The W buffer is outermost, its nmos in one row with the Cc switch and its pmos in three wells above (bp, W and vdd). R_cc lies below the buffer, between the Cc plate and its switch.
- The 28 rppd units of both halves' strings form one row at the bottom, symmetric about the centre, with a dummy at each end. Each string runs from one end of the row to the other with its jumpers alternately above and below, so the jumpers of the two strings are alike.

Every device strip goes on Metal1 to a Metal2 track, Metal3 risers join the tracks, and Metal4 carries the supply rails and the bias buses. X, Z and the mirror gates dp and dn are drawn at the least width. The extraction puts this wiring capacitance on the nodes that set the loops, summed over every capacitor of the extracted netlist at the node, to ground and to other nets (main and replica, commit d2b4414):

| Node | Wiring (fF) |
|---|---|
| X (in, xr) | 33.5, 32.0 |
| Z | 22.3, 21.6 |
| W (outn, outp) | 30.8, 30.7 |
| dp | 18.3, 20.7 |
| dn | 23.9, 24.9 |

The extraction holds no junction between an n-well and the substrate. The wells that are tied to X and W carry theirs as ddnwpsub diodes in tia_top, sized from the drawn wells, and those on the inner nodes np and bp are covered by `make wells` alone.

## sink

![Layout of the sink pair](layout_sink.png)

`layout/sink.py` draws the sink pair as one row at a pitch of 6.3 um, `D U d U d ... C ... d U D` from left to right: the ten sink units at in (U) alternate with the ten dummy units at xr (d), the copy unit (C) sits at the centre and an end dummy (D) at each side, so a gradient moves both halves alike. Each unit's rppd lies directly below it, in one array. x and xr run on 0.2 um Metal2 tracks that trade heights over the copy unit, so each net has five short and five long drops and the two routes are mirror images. One substrate tie runs along the top edge. The cell is 146.9 um wide and 32.1 um high; x and xr leave at the top edge toward the core, vi and cd at the bottom edge toward dcc.

## dcc

![Layout of the dcc block](layout_dcc.png)

`layout/dcc.py` draws the OTA in a centre column with one C_I plate on each side. The two 92 um isolation resistors lie along the top edge with W at their outer heads, and outp and outn are mirror images. The followers form an ABBA row, the two long devices a cross-quad, the bias pairs and every mirror pair are interleaved, and the clamp sits under the OTA. The Metal4 buses run along the lower part, with vi kept between static pins. The rssi mirror (diode and output interleaved in two rows), the cascode of the copy unit and its level shift, in a well of its own on vcasc, fill the bottom band. The cell is 189.2 um wide and 94.0 um high.

## bias

![Layout of the bias block](layout_bias.png)

`layout/bias.py` draws each mirror's units in one row with the unit that they copy, the cascode devices above their mirrors and each decoupling capacitor above its line. The vref divider is 28 interleaved 3.7 um segments of rppd, 10 for the upper part and 18 for the lower, with a dummy at each end. Every port leaves at the bottom edge, so the bias lines drop about 21 um onto the core's buses. The cell is 146.1 um wide and 63.6 um high.
