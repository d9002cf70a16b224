# Offset over 200 samples

The offset row is signed off on 20 fixed-seed mismatch samples at each corner. To see the tail, the offset bench was also run on 200 samples at slow_cold, the corner where the mirror mismatch is largest, with `make offset200` on the schematic (commit 0271f09).

| Samples | Largest offset | RMS offset | Samples over 40 mV |
|---|---|---|---|
| 200 | 30.6 mV | 11.4 mV | 0 |

The RMS of the differential offset is taken as its sigma. This assumes a mean near zero, which follows from the two halves being the same circuit. Without mismatch, only the photodiode's leakage (about 17 nA through 100 MOhm) differs between them, which is under 0.1 mV at 5 kOhm by hand. The mean of the 200 samples was not recorded. 40 mV is 3.5 of these sigmas, so about 5 in 10 000 parts would miss the limit at slow_cold, counting both signs, if the distribution is normal. The largest of the 20 signed-off samples at slow_cold (30.4 mV) is the second largest of the 200.
