# Noise contributions

The contributions bench runs the noise bench's circuit with ngspice's integrated summary over 1 kHz to 120 MHz at the 5 kOhm setting, and ranks every device by its input-referred rms contribution. Run it with `make contributions`. The table below is its run at fast_hot on the schematic (commit 0271f09), where the total is 91.95 nA. The noise bench gives 92.46 nA at the same corner from its own integration of the spectrum. The twenty largest devices are listed. Each unit of a feedback string is a device of its own, so no resistor unit reaches the list.

| Device | Contribution (nA rms) | Share of the noise power |
|---|---|---|
| n.xdut.xcore.xmain.xpmo | 28.79 | 9.8 % |
| n.xdut.xcore.xreplica.xpmo | 28.67 | 9.7 % |
| n.xdut.xcore.xmain.xpmi | 28.32 | 9.5 % |
| n.xdut.xcore.xreplica.xpmi | 28.21 | 9.4 % |
| n.xdut.xcore.xmain.xnmi | 23.19 | 6.4 % |
| n.xdut.xcore.xmain.xnmo | 23.17 | 6.3 % |
| n.xdut.xcore.xreplica.xnmi | 23.09 | 6.3 % |
| n.xdut.xcore.xreplica.xnmo | 23.07 | 6.3 % |
| n.xdut.xcore.xmain.xrni | 14.86 | 2.6 % |
| n.xdut.xcore.xmain.xrno | 14.86 | 2.6 % |
| n.xdut.xcore.xreplica.xrni | 14.79 | 2.6 % |
| n.xdut.xcore.xreplica.xrno | 14.79 | 2.6 % |
| n.xdut.xcore.xmain.xp1 | 13.33 | 2.1 % |
| n.xdut.xcore.xreplica.xp1 | 12.81 | 1.9 % |
| n.xdut.xcore.xmain.xsp | 11.90 | 1.7 % |
| n.xdut.xcore.xreplica.xsp | 11.44 | 1.5 % |
| n.xdut.xcore.xmain.xp2 | 8.74 | 0.9 % |
| n.xdut.xcore.xmain.xn2 | 8.59 | 0.9 % |
| n.xdut.xcore.xreplica.xp2 | 8.43 | 0.8 % |
| n.xdut.xcore.xreplica.xn2 | 8.29 | 0.8 % |

The Z mirrors give 71 % of the noise power, the undegenerated pmos mirror the most (38 %), and the replica half is as noisy as the main half. Source degeneration of the pmos mirror, as was done for the nmos mirror, is the next step toward the architecture's 80 nA at fast_hot and the stretch row's 70 nA.
