# Well junctions

Four pmos devices of each OFCC sit in a well of their own that is tied to a signal, so that they have no body effect. The junction between such an NWell and the substrate loads that signal. Neither the PSP model of the schematic nor Magic's IHP extraction contains it, so it is added as the kit's ddnwpsub diode (NWell to substrate) wherever the benches can see it.

| Device | Well tied to | Where the junction is added |
|---|---|---|
| xp2, X output pmos | X (`in`, and `xr` in the replica) | `ip/tia_top.spice`, every bench, and `bench/loop.sp` |
| xbp2, W output pmos | W (`outn`, `outp`) | `ip/tia_top.spice`, every bench, and `bench/loop.sp` |
| xp1, pmos follower of the X stage | np | the outside-CI run below only |
| xbp1, pmos follower of the W buffer | bp | the outside-CI run below only |

The junctions at the ports are placed in tia_top, outside the drawn core, so they stay in place when the core is extracted. The sign-off refuses a ddnwpsub inside a listed cell, so the inner nodes np and bp cannot carry theirs in tia_core. They are reached only by the decks of `make wells`, which add them at the top level by the names that the extracted netlist keeps for them (for example `xdut.xcore.xmain_np`).

## Sizes

Each junction has the size of a well that `layout/tia_core.py` draws, and the script prints every signal-tied well when it runs. The X output pmos and the pmos follower of the X stage are each split over two wells of the cross-coupled quads, so each carries two junctions. A ddnwpsub with w and l takes the area w l and the perimeter 2 (w + l).

| Junction | Device | Drawn NWell (um) | Area (um2) | Perimeter (um) | tt: voltage, capacitance | fast_hot: voltage, capacitance |
|---|---|---|---|---|---|---|
| X | xp2 (60 um, 12 fingers) | 2 x 7.52 x 6.24 | 93.8 | 55.0 | 1.65 V, 28.6 fF | 1.80 V, 28.1 fF |
| W | xbp2 (120 um, 24 fingers) | 23.54 x 6.24 | 146.9 | 59.6 | 1.65 V, 28.3 fF | 1.80 V, 27.7 fF |
| np | xp1 (20 um, 4 fingers) | 2 x 4.40 x 6.24 | 54.9 | 42.6 | 2.66 V, 20.7 fF | 2.76 V, 20.5 fF |
| bp | xbp1 (40 um, 10 fingers) | 10.64 x 5.24 | 55.8 | 31.8 | 2.64 V, 14.3 fF | 2.74 V, 14.1 fF |

Each half carries the same junctions. The capacitances at fast_hot are from the wellcap bench of `make wells` with all four cells extracted (commit d2b4414), and those at tt from the same bench in an uncommitted run on the schematic while the core was drawn. The drawn X junction is larger than the 17 fF of the PCell's own well, because the quad needs two wells and each needs its own tap. `bench/pcell_wells.py` prints the PCell wells that the first sizes came from (10.90 x 6.24 um at X, 20.26 x 6.24 um at W, 5.44 x 5.24 um at np and 9.34 x 5.24 um at bp).

## The run with the inner junctions

`make wells` runs the ac, step and loop benches with all eight junctions at fast_hot and at the crossing ss_bcs_hot, where the loops are least damped, through `bench/outside_ci_wells.toml`, which simulates all four cells extracted and holds them to the locked limits. Its decks include the ac, step and loop decks of CI and add the four inner junctions. The operating voltages that wellcap prints at np and bp (2.5 to 2.8 V) show that the diodes sit on the inner nets, since a diode on a net of its own would rest at 0 V. The configuration also holds the 5 kOhm step at ss_bcs_hot to a row of its own, overshoot_5k_wells (at most 10 % in each of 30 mismatch samples), and `make wells` runs the step at 10 ps.

The table compares the port junctions of tia_top alone (`make crossings`, as CI runs it, with the step at 50 ps) with the inner junctions added (`make wells`), both on commit d2b4414.

| Figure | fast_hot, ports | fast_hot, ports and inner | ss_bcs_hot, ports | ss_bcs_hot, ports and inner | Limit |
|---|---|---|---|---|---|
| overshoot, 2 kOhm (%) | 5.92 | 6.50 | 6.46 | 7.04 | at most 10 |
| overshoot, 5 kOhm (%) | 5.18 | 5.81 | 6.98 | 7.65 | at most 10 |
| settling, 5 kOhm (ns) | 4.77 | 4.85 | 5.73 | 5.77 | at most 15 |
| worst phase margin (deg) | 62.8 | 62.3 | 61.9 | 61.4 | at least 45 |
| bandwidth, 2 kOhm (MHz) | 250.3 | 249.9 | 215.9 | 215.9 | at least 120 |
| bandwidth, 5 kOhm (MHz) | 232.1 | 232.3 | 203.1 | 203.3 | at least 120 |

The inner junctions add about 0.6 to 0.7 points of overshoot. At fast_hot every figure keeps the architecture's margins (overshoot at most 8.5 %, phase margin at least 55 deg), and so does ss_bcs_hot. Over 30 mismatch samples at ss_bcs_hot the 5 kOhm overshoot lies between 6.94 and 8.13 % (sigma 0.30 points) and the 2 kOhm one between 6.47 and 7.45 %, with settling within 5.87 ns (`signoff sim bench/outside_ci_wells.toml step --corner ss_bcs_hot --samples 30 --at tmax=10p` on commit d2b4414, whose draws are those of the row's 30 samples). This run set the compensation of the drawn core, R_cc beside Cc and the 2.4 kOhm R_zf, as the design failure notes record.

## Before the core was drawn

The first run of `make wells` was made on the schematic with the wells that the PCell draws for each device alone, on commit 76ce42e (fast_hot) and 31c7ce9 (ss_bcs_hot). With the port and inner junctions it gave 8.30 % and 8.89 % of overshoot (2 and 5 kOhm) and 59.9 deg at fast_hot, and 7.68 % and 9.90 % with 58.9 deg at ss_bcs_hot, against 7.05 %, 7.36 % and 61.2 deg without any junction at fast_hot (commit 6d94130). The overshoot at 5 kOhm rose by 1.5 points at fast_hot, of which the X junction accounts for about 0.45 at the rate of 0.026 points per fF.

The inner junctions are covered by these runs alone, and the sign-off lists them as an open item, because Magic's extraction of this kit leaves every n-well junction out.
