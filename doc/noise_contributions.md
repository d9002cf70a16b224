# Noise contributions

The contributions bench runs the noise bench's circuit with ngspice's integrated summary over 1 kHz to 120 MHz at the 5 kOhm setting, and ranks every device by its input-referred rms contribution. Run it with `make contributions`. The figures below come from that command on the schematic of commit 6d94130, at fast_hot and tt. The summary gives 88.81 nA at fast_hot and 80.00 nA at tt. The noise bench gives 89.30 nA and 80.26 nA at the same corners from its own integration of the spectrum (`signoff sim signoff/tia.toml noise`, same circuit). Since commit 76ce42e, tia_top also holds the well junctions at X and W, and the noise bench gives 89.54 nA at fast_hot and 80.49 nA at tt. On commit 745e9a4, after the wire loads left the drawn cells and the compensation was set again on the drawn core, the same command gives 88.87 nA at fast_hot on the schematic, and the noise bench 88.83 nA on the extracted core.

## Largest devices at fast_hot

The twenty largest devices are listed. Each unit of a feedback string is a device of its own, so no resistor unit reaches the list.

| Device | Contribution (nA rms) | Share of the noise power |
|---|---|---|
| n.xdut.xcore.xmain.xnmi | 23.25 | 6.9 % |
| n.xdut.xcore.xmain.xnmo | 23.23 | 6.8 % |
| n.xdut.xcore.xreplica.xnmi | 23.15 | 6.8 % |
| n.xdut.xcore.xreplica.xnmo | 23.13 | 6.8 % |
| n.xdut.xcore.xmain.xpmo | 19.02 | 4.6 % |
| n.xdut.xcore.xreplica.xpmo | 18.94 | 4.5 % |
| n.xdut.xcore.xmain.xpmi | 18.64 | 4.4 % |
| n.xdut.xcore.xreplica.xpmi | 18.57 | 4.4 % |
| n.xdut.xcore.xmain.xrpo | 17.90 | 4.1 % |
| n.xdut.xcore.xreplica.xrpo | 17.82 | 4.0 % |
| n.xdut.xcore.xmain.xrpi | 17.54 | 3.9 % |
| n.xdut.xcore.xreplica.xrpi | 17.46 | 3.9 % |
| n.xdut.xcore.xmain.xrni | 14.91 | 2.8 % |
| n.xdut.xcore.xmain.xrno | 14.90 | 2.8 % |
| n.xdut.xcore.xreplica.xrni | 14.83 | 2.8 % |
| n.xdut.xcore.xreplica.xrno | 14.83 | 2.8 % |
| n.xdut.xcore.xmain.xp1 | 13.31 | 2.2 % |
| n.xdut.xcore.xreplica.xp1 | 12.80 | 2.1 % |
| n.xdut.xcore.xmain.xsp | 11.89 | 1.8 % |
| n.xdut.xcore.xreplica.xsp | 11.43 | 1.7 % |

The Z mirrors still give 72 % of the noise power. The nmos mirror is now the largest group, and the pmos mirror's noise is split about evenly between its devices and its source resistors. At tt the order is the same, with the nmos mirror devices at 20.7 to 20.9 nA each.

## What the pmos degeneration removed

Before the change, the contributions run of commit 0271f09 gave 91.95 nA at fast_hot, of which the four pmos mirror devices (xpmi and xpmo of both halves) gave 57.0 nA, 38.4 % of the power. The pmos mirror now carries a 1.9 kOhm rppd in each source, and its group below holds those devices, their resistors and the quarter legs (xpmc, xrpc), whose share is under 0.01 %.

| Group at fast_hot | Commit 0271f09 (nA) | Commit 6d94130 (nA) |
|---|---|---|
| pmos mirror | 57.0 | 51.6 |
| everything else | 72.2 | 72.3 |
| total | 91.95 | 88.81 |

In power, the pmos mirror fell from 3249 to 2663 nA², so 586 nA² were removed, 18 % of the group's power and 6.9 % of the old total. The rest did not move. The new total follows as the square root of 72.3² + 51.6², which is 88.8 nA.

## Why the figure stops near 89 nA

The target of this step was 85 nA at fast_hot. With the rest at 72.3 nA, that needs the pmos mirror at 44.7 nA or less, a further quarter of its power. A degenerated mirror's noise current approaches that of its resistor, 4kT/R, so each halving of the power needs about twice the source drop. Two limits stopped the resistor at 22 um of 3 um wide rppd:

- The drop lowers dp, the drain of the X output nmos xn2, which keeps 122 mV of V_DS - V_DS,sat at slow_hot against the project's 100 mV row. A wider mirror gives some of that back by a lower overdrive, but raises its g_m and its gate capacitance.
- The degenerated mirror presents a higher resistance at dp, so its pole falls. The least length (0.4 um) gives back phase, and the resistor is as long as it can be while the phase margin at fast_hot stays at the 60.9 deg of the undegenerated design or above.

The first row of the table is the committed design, and the others are runs made while designing (uncommitted, schematic, fast_hot), all with the mirror at 0.4 um. The headroom is the least of the four corners and the five crossings.

| Mirror width | Source rppd (3 um wide) | Noise (nA) | Phase margin (deg) | Overshoot, 5 kOhm (%) | Least headroom (mV) |
|---|---|---|---|---|---|
| 9 um | 22 um | 89.30 | 61.16 | 7.36 | 114.9 (xnci, ff_wcs_cold) |
| 9 um | 24 um | 88.73 | 60.91 | 7.64 | 106.4 (xn2, slow_hot) |
| 10 um | 24 um | 88.98 | 60.79 | 7.77 | 115.0 |
| 12 um | 30 um | 87.77 | 59.69 | 9.02 | 113.2 |

Lower figures would need a change of the X stage's current or of the mirror topology, which is an architecture change.
