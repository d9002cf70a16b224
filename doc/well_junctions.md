# Well junctions

Four pmos devices of each OFCC sit in a well of their own that is tied to a signal, so that they have no body effect. The junction between such an NWell and the substrate loads that signal. Neither the PSP model of the schematic nor Magic's IHP extraction contains it, so it is added as the kit's ddnwpsub diode (NWell to substrate) wherever the benches can see it.

| Device | Well tied to | Where the junction is added |
|---|---|---|
| xp2, X output pmos | X (`in`, and `xr` in the replica) | `ip/tia_top.spice`, every bench, and `bench/loop.sp` |
| xbp2, W output pmos | W (`outn`, `outp`) | `ip/tia_top.spice`, every bench, and `bench/loop.sp` |
| xp1, pmos follower of the X stage | np | the outside-CI run below only |
| xbp1, pmos follower of the W buffer | bp | the outside-CI run below only |

The junctions at the ports are placed in tia_top, outside the drawn core, so they stay in place when the core is extracted. The sign-off refuses a ddnwpsub inside a listed cell, so the inner nodes np and bp cannot carry theirs in tia_core. They are reached only by the decks of `make wells`, which add them at the top level by their flattened names (for example `xdut.xcore.xmain.np`).

## Sizes

Each junction has the size of a well that `layout/tia_core.py` draws, and the script prints every signal-tied well when it runs. The X output pmos and the pmos follower of the X stage are each split over two wells of the cross-coupled quads, so each carries two junctions. A ddnwpsub with w and l takes the area w l and the perimeter 2 (w + l).

| Junction | Device | Drawn NWell (um) | Area (um2) | Perimeter (um) | tt: voltage, capacitance | fast_hot: voltage, capacitance |
|---|---|---|---|---|---|---|
| X | xp2 (60 um, 12 fingers) | 2 x 7.52 x 6.24 | 93.8 | 55.0 | 1.65 V, 28.6 fF | 1.80 V, 28.1 fF |
| W | xbp2 (120 um, 24 fingers) | 23.54 x 6.24 | 146.9 | 59.6 | 1.65 V, 28.3 fF | 1.80 V, 27.7 fF |
| np | xp1 (20 um, 4 fingers) | 2 x 4.40 x 6.24 | 54.9 | 42.6 | 2.66 V, 20.7 fF | 2.76 V, 20.5 fF |
| bp | xbp1 (40 um, 10 fingers) | 10.64 x 5.24 | 55.8 | 31.8 | 2.64 V, 14.3 fF | 2.74 V, 14.1 fF |

Each half carries the same junctions. The capacitances are from the wellcap bench of `make wells` at tt and fast_hot, on the schematic with the degenerated pmos mirror (an uncommitted run while drawing the core). The drawn X junction is larger than the 17 fF of the PCell's own well, because the quad needs two wells and each needs its own tap. `bench/pcell_wells.py` prints the PCell wells that the first sizes came from (10.90 x 6.24 um at X, 20.26 x 6.24 um at W, 5.44 x 5.24 um at np and 9.34 x 5.24 um at bp).

## The run with the inner junctions

The runs below were made with the PCell sizes, before the core was drawn, and have not been repeated with the drawn wells.

`make wells` runs the ac, step and loop benches with all eight junctions at fast_hot and at the crossing ss_bcs_hot, where the loops are least damped, through `bench/outside_ci_wells.toml`, which holds them to the locked limits on the schematic. Its decks include the ac, step and loop decks of CI and add the four inner junctions.

To check that an element at the top level really connects to an inner node by its flattened name, the generated decks of this run were also simulated with the four inner diodes moved into the ofcc subcircuit instead. Bandwidth, overshoot and phase margin agreed to every printed digit.

The table compares the design without any junction (the benches on commit 6d94130), with the port junctions of tia_top alone (commit 76ce42e, as CI runs it), and with the inner junctions added (`make wells`, commit 76ce42e), all at fast_hot on the schematic.

| Figure at fast_hot | No junction | Ports | Ports and inner nodes | Limit |
|---|---|---|---|---|
| overshoot, 2 kOhm (%) | 7.05 | 7.70 | 8.30 | at most 10 |
| overshoot, 5 kOhm (%) | 7.36 | 8.12 | 8.89 | at most 10 |
| worst phase margin (deg) | 61.2 | 60.5 | 59.9 | at least 45 |
| bandwidth, 2 kOhm (MHz) | 235.1 | 235.8 | 235.9 | at least 120 |
| bandwidth, 5 kOhm (MHz) | 246.0 | 246.6 | 246.7 | at least 120 |

Every row keeps its margin. The overshoot at 5 kOhm rises by 1.5 points, of which the X junction accounts for about 0.45 at the rate of 0.026 points per fF, and 1.1 points remain to the limit for the wiring of the drawn core. The bandwidth is lowest at slow_hot, so the same configuration was also run at the other corners. With all eight junctions, slow_hot gives 134.1 and 141.7 MHz and the 5 kOhm overshoot stays under 1.7 % at tt, slow_cold and slow_hot.

The crossing ss_bcs_hot (ss MOS, bcs passives, 3.0 V, 85 C) is the least damped case of the crossings run, and there the junctions take nearly all of the margin. The figures below come from `make wells` on commit 31c7ce9 and `make crossings` on commit aab4b97 (the same circuit), and from the crossings run of commit aaa39ea for the design without junctions.

| Figure at ss_bcs_hot | No junction | Ports | Ports and inner nodes | Limit |
|---|---|---|---|---|
| overshoot, 2 kOhm (%) | 6.47 | 7.13 | 7.68 | at most 10 |
| overshoot, 5 kOhm (%) | 8.37 | 9.19 | 9.90 | at most 10 |
| settling, 5 kOhm (ns) | 5.44 | 5.49 | 7.11 | at most 15 |
| worst phase margin (deg) | 60.1 | 59.5 | 58.9 | at least 45 |

Every row is met there too, but with 0.1 point of overshoot left. The wiring of the drawn core adds capacitance at X, so the drawn wells and the extracted core must be checked at this crossing, and the compensation must be set again there if the row is missed.

The inner junctions are covered by this run alone, and the sign-off lists them as an open item until the drawn wells are extracted with their junctions.
