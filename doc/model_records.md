<!-- Written by model/records.py (make records or make records-doc) from the run folders in build/records. Change the script, not this file. -->

# OFCC model against the transistors

The small-signal model of `model/` is fitted at each corner to the characterisation that the model bench writes from the extracted core, and its figures are set here beside those of the transistor benches. Three questions are covered: how well the model follows the photodiode capacitance C_pd, how well it gives the noise density over the whole noise sweep, and how well it predicts the third gain code, in which both selects are high (about 1.43 kOhm, with Cc enabled because ccen follows sel2k). A model figure that differs from its transistor figure by more than 10 % is printed in bold and listed under Disagreements.

## Runs

Every figure below comes from `make records` on commit 79fef90, at the corner named in its row or column. The make target ran these commands:

```
signoff sim bench/outside_ci_records.toml model ac step noise loop ac_cpd loop_both --corner tt,slow_cold,slow_hot,fast_hot -j 4 --out build/records/plain
signoff sim bench/outside_ci_records.toml ac_cpd step_cpd noise_cpd --corner tt,slow_cold,slow_hot,fast_hot --at cpd=0.2p,1p -j 4 --out build/records/cpd
```

A figure marked extracted is a transistor run of tia_core as Magic extracted it, with the bias block, the dummy capacitor and the well junctions of tia_top on the schematic. signoff prints "on the schematic" for these runs because bias has no layout, which `signoff/pending` lists as a tool item (extracted-label). A figure marked model comes from `model.fit` on the `characterisation.json` of the model bench at the same corner, so it describes the same extracted core.

The benches `ac`, `step`, `noise` and `loop` are the CI decks at C_pd = 0.5 pF. The record decks `bench/records_ac.sp`, `bench/records_step.sp` and `bench/records_noise.sp` are the same decks with C_pd as the parameter `cpd`, which `--at cpd=0.2p,1p` sets, and `bench/records_ac.sp` adds the both-high setting. `bench/records_loop.sp` breaks both loops at W with both selects high. The relative difference is (model / extracted - 1).

## Summary

Each group below holds the pairs of one figure over every corner and every C_pd or frequency. The largest difference is the largest relative one, or for overshoot the largest in points.

| Figure | Pairs compared | Over 10 % | Largest difference | Where |
|---|---|---|---|---|
| bandwidth, 2k | 12 | 0 | +5.8 % | tt, 0.2 pF |
| bandwidth, 5k | 12 | 0 | +5.3 % | tt, 0.2 pF |
| overshoot, 2k | 12 | 10 | **+4.86 points (+71.3 %)** | fast_hot, 0.5 pF |
| overshoot, 5k | 12 | 10 | **+4.71 points (+64.4 %)** | fast_hot, 0.5 pF |
| noise, 5k | 12 | 0 | -6.1 % | slow_hot, 0.2 pF |
| noise density, 5k | 28 | 5 | **+34.4 %** | fast_hot, 1 MHz |
| bandwidth, both | 4 | 0 | -8.6 % | fast_hot |
| transimpedance at 1 MHz, both | 4 | 0 | +0.0 % | fast_hot |
| phase margin, both | 4 | 0 | -7.6 % | fast_hot |
| phase margin, 2k | 4 | 0 | -9.2 % | fast_hot |
| phase margin, 5k | 4 | 0 | -9.6 % | fast_hot |

## Photodiode capacitance

The model's figures over C_pd at every CI corner are listed first. Bandwidth is the first -3 dB point relative to 1 MHz, overshoot is that of a 20 uA step, and noise is the input-referred noise at 5 kOhm integrated from 1 kHz to 120 MHz.

| Corner | C_pd (pF) | Bandwidth 2k, model (MHz) | Bandwidth 5k, model (MHz) | Overshoot 2k, model (%) | Overshoot 5k, model (%) | Noise 5k, model (nA rms) |
|---|---|---|---|---|---|---|
| tt | 0.2 | 179.5 | 165.7 | 0.55 | 0.26 | 75.9 |
| tt | 0.3 | 185.9 | 172.4 | 1.45 | 1.14 | 75.8 |
| tt | 0.5 | 192.8 | 179.2 | 4.23 | 4.20 | 76.0 |
| tt | 0.7 | 193.3 | 179.0 | 7.46 | 7.71 | 76.8 |
| tt | 1 | 188.0 | 172.7 | 12.09 | 12.62 | 79.0 |
| slow_cold | 0.2 | 133.9 | 123.9 | 0.00 | 0.00 | 65.0 |
| slow_cold | 0.3 | 139.7 | 129.9 | 0.00 | 0.00 | 64.9 |
| slow_cold | 0.5 | 149.0 | 139.1 | 0.59 | 0.56 | 65.1 |
| slow_cold | 0.7 | 153.7 | 143.3 | 2.62 | 2.85 | 65.9 |
| slow_cold | 1 | 154.0 | 142.7 | 6.42 | 6.98 | 68.1 |
| slow_hot | 0.2 | 128.5 | 122.0 | 0.00 | 0.00 | 79.9 |
| slow_hot | 0.3 | 133.9 | 127.5 | 0.08 | 0.10 | 79.8 |
| slow_hot | 0.5 | 141.7 | 134.9 | 1.45 | 1.91 | 80.1 |
| slow_hot | 0.7 | 144.9 | 137.1 | 3.91 | 4.82 | 81.3 |
| slow_hot | 1 | 143.9 | 134.7 | 7.96 | 9.29 | 84.4 |
| fast_hot | 0.2 | 234.2 | 218.3 | 5.46 | 5.16 | 86.3 |
| fast_hot | 0.3 | 237.8 | 221.8 | 7.46 | 7.40 | 86.2 |
| fast_hot | 0.5 | 237.6 | 220.8 | 11.68 | 12.02 | 86.5 |
| fast_hot | 0.7 | 231.9 | 214.4 | 15.69 | 16.30 | 87.3 |
| fast_hot | 1 | 220.2 | 202.1 | 20.96 | 21.81 | 89.5 |

The transistor runs are at 0.2, 0.5 and 1.0 pF. The 0.5 pF figures come from the CI decks and the others from the record decks.

| Corner | C_pd (pF) | Figure | Unit | Model | Extracted | Difference |
|---|---|---|---|---|---|---|
| tt | 0.2 | bandwidth, 2k | MHz | 179.5 | 169.6 | +5.8 % |
| tt | 0.2 | bandwidth, 5k | MHz | 165.7 | 157.3 | +5.3 % |
| tt | 0.2 | overshoot, 2k | % | 0.55 | 0.00 | **+0.55 points (extracted under 0.01 %)** |
| tt | 0.2 | overshoot, 5k | % | 0.26 | 0.00 | **+0.26 points (extracted under 0.01 %)** |
| tt | 0.2 | noise, 5k | nA | 75.9 | 80.1 | -5.3 % |
| tt | 0.5 | bandwidth, 2k | MHz | 192.8 | 191.9 | +0.5 % |
| tt | 0.5 | bandwidth, 5k | MHz | 179.2 | 178.0 | +0.6 % |
| tt | 0.5 | overshoot, 2k | % | 4.23 | 0.85 | **+3.38 points (+396.2 %)** |
| tt | 0.5 | overshoot, 5k | % | 4.20 | 1.28 | **+2.92 points (+228.2 %)** |
| tt | 0.5 | noise, 5k | nA | 76.0 | 79.9 | -4.9 % |
| tt | 1 | bandwidth, 2k | MHz | 188.0 | 191.5 | -1.8 % |
| tt | 1 | bandwidth, 5k | MHz | 172.7 | 175.5 | -1.6 % |
| tt | 1 | overshoot, 2k | % | 12.09 | 8.61 | **+3.48 points (+40.4 %)** |
| tt | 1 | overshoot, 5k | % | 12.62 | 9.58 | **+3.04 points (+31.7 %)** |
| tt | 1 | noise, 5k | nA | 79.0 | 82.5 | -4.2 % |
| slow_cold | 0.2 | bandwidth, 2k | MHz | 133.9 | 126.6 | +5.8 % |
| slow_cold | 0.2 | bandwidth, 5k | MHz | 123.9 | 119.2 | +3.9 % |
| slow_cold | 0.2 | overshoot, 2k | % | 0.00 | 0.00 | -0.00 points (extracted under 0.01 %) |
| slow_cold | 0.2 | overshoot, 5k | % | 0.00 | 0.00 | -0.00 points (extracted under 0.01 %) |
| slow_cold | 0.2 | noise, 5k | nA | 65.0 | 68.9 | -5.7 % |
| slow_cold | 0.5 | bandwidth, 2k | MHz | 149.0 | 144.3 | +3.3 % |
| slow_cold | 0.5 | bandwidth, 5k | MHz | 139.1 | 136.3 | +2.1 % |
| slow_cold | 0.5 | overshoot, 2k | % | 0.59 | 0.00 | **+0.59 points (extracted under 0.01 %)** |
| slow_cold | 0.5 | overshoot, 5k | % | 0.56 | 0.00 | **+0.56 points (extracted under 0.01 %)** |
| slow_cold | 0.5 | noise, 5k | nA | 65.1 | 68.7 | -5.1 % |
| slow_cold | 1 | bandwidth, 2k | MHz | 154.0 | 154.1 | -0.1 % |
| slow_cold | 1 | bandwidth, 5k | MHz | 142.7 | 143.3 | -0.4 % |
| slow_cold | 1 | overshoot, 2k | % | 6.42 | 4.29 | **+2.13 points (+49.5 %)** |
| slow_cold | 1 | overshoot, 5k | % | 6.98 | 5.36 | **+1.63 points (+30.4 %)** |
| slow_cold | 1 | noise, 5k | nA | 68.1 | 71.0 | -4.2 % |
| slow_hot | 0.2 | bandwidth, 2k | MHz | 128.5 | 122.2 | +5.1 % |
| slow_hot | 0.2 | bandwidth, 5k | MHz | 122.0 | 116.9 | +4.3 % |
| slow_hot | 0.2 | overshoot, 2k | % | 0.00 | 0.00 | -0.00 points (extracted under 0.01 %) |
| slow_hot | 0.2 | overshoot, 5k | % | 0.00 | 0.00 | -0.00 points (extracted under 0.01 %) |
| slow_hot | 0.2 | noise, 5k | nA | 79.9 | 85.1 | -6.1 % |
| slow_hot | 0.5 | bandwidth, 2k | MHz | 141.7 | 139.0 | +2.0 % |
| slow_hot | 0.5 | bandwidth, 5k | MHz | 134.9 | 132.9 | +1.5 % |
| slow_hot | 0.5 | overshoot, 2k | % | 1.45 | 0.00 | **+1.45 points (extracted under 0.01 %)** |
| slow_hot | 0.5 | overshoot, 5k | % | 1.91 | 0.29 | **+1.62 points (+548.6 %)** |
| slow_hot | 0.5 | noise, 5k | nA | 80.1 | 84.9 | -5.6 % |
| slow_hot | 1 | bandwidth, 2k | MHz | 143.9 | 145.3 | -1.0 % |
| slow_hot | 1 | bandwidth, 5k | MHz | 134.7 | 135.8 | -0.8 % |
| slow_hot | 1 | overshoot, 2k | % | 7.96 | 5.63 | **+2.33 points (+41.4 %)** |
| slow_hot | 1 | overshoot, 5k | % | 9.29 | 7.27 | **+2.02 points (+27.7 %)** |
| slow_hot | 1 | noise, 5k | nA | 84.4 | 88.4 | -4.6 % |
| fast_hot | 0.2 | bandwidth, 2k | MHz | 234.2 | 236.8 | -1.1 % |
| fast_hot | 0.2 | bandwidth, 5k | MHz | 218.3 | 216.1 | +1.0 % |
| fast_hot | 0.2 | overshoot, 2k | % | 5.46 | 0.81 | **+4.65 points (+570.4 %)** |
| fast_hot | 0.2 | overshoot, 5k | % | 5.16 | 0.83 | **+4.33 points (+521.6 %)** |
| fast_hot | 0.2 | noise, 5k | nA | 86.3 | 89.0 | -2.9 % |
| fast_hot | 0.5 | bandwidth, 2k | MHz | 237.6 | 249.3 | -4.7 % |
| fast_hot | 0.5 | bandwidth, 5k | MHz | 220.8 | 228.4 | -3.3 % |
| fast_hot | 0.5 | overshoot, 2k | % | 11.68 | 6.82 | **+4.86 points (+71.3 %)** |
| fast_hot | 0.5 | overshoot, 5k | % | 12.02 | 7.31 | **+4.71 points (+64.4 %)** |
| fast_hot | 0.5 | noise, 5k | nA | 86.5 | 88.8 | -2.7 % |
| fast_hot | 1 | bandwidth, 2k | MHz | 220.2 | 229.8 | -4.2 % |
| fast_hot | 1 | bandwidth, 5k | MHz | 202.1 | 209.3 | -3.4 % |
| fast_hot | 1 | overshoot, 2k | % | 20.96 | 16.44 | **+4.52 points (+27.5 %)** |
| fast_hot | 1 | overshoot, 5k | % | 21.81 | 17.20 | **+4.61 points (+26.8 %)** |
| fast_hot | 1 | noise, 5k | nA | 89.5 | 91.8 | -2.4 % |

![Bandwidth and overshoot against C_pd](model_records_cpd.png)

## Noise density

The input-referred noise density at 5 kOhm and C_pd = 0.5 pF is compared at the decades of the noise bench's sweep (1 kHz to 1 GHz). The extracted density is inoise_spectrum of the `noise` bench, and the model's is `model.input_noise_density`.

| Corner | Frequency | Model (pA/rtHz) | Extracted (pA/rtHz) | Difference |
|---|---|---|---|---|
| tt | 1 kHz | 204.374 | 215.816 | -5.3 % |
| tt | 10 kHz | 59.028 | 62.338 | -5.3 % |
| tt | 100 kHz | 17.946 | 19.232 | -6.7 % |
| tt | 1 MHz | 10.074 | 8.446 | **+19.3 %** |
| tt | 10 MHz | 6.828 | 6.736 | +1.4 % |
| tt | 100 MHz | 7.225 | 7.632 | -5.3 % |
| tt | 1 GHz | 59.519 | 62.505 | -4.8 % |
| slow_cold | 1 kHz | 172.754 | 175.290 | -1.4 % |
| slow_cold | 10 kHz | 50.357 | 51.095 | -1.4 % |
| slow_cold | 100 kHz | 15.369 | 15.941 | -3.6 % |
| slow_cold | 1 MHz | 7.404 | 7.109 | +4.1 % |
| slow_cold | 10 MHz | 5.400 | 5.708 | -5.4 % |
| slow_cold | 100 MHz | 6.297 | 6.657 | -5.4 % |
| slow_cold | 1 GHz | 54.420 | 55.785 | -2.4 % |
| slow_hot | 1 kHz | 214.129 | 222.020 | -3.6 % |
| slow_hot | 10 kHz | 61.676 | 63.898 | -3.5 % |
| slow_hot | 100 kHz | 18.923 | 19.663 | -3.8 % |
| slow_hot | 1 MHz | 9.177 | 8.666 | +5.9 % |
| slow_hot | 10 MHz | 6.430 | 6.950 | -7.5 % |
| slow_hot | 100 MHz | 7.859 | 8.319 | -5.5 % |
| slow_hot | 1 GHz | 76.804 | 84.184 | -8.8 % |
| fast_hot | 1 kHz | 220.341 | 247.077 | **-10.8 %** |
| fast_hot | 10 kHz | 62.864 | 70.690 | **-11.1 %** |
| fast_hot | 100 kHz | 20.166 | 21.606 | -6.7 % |
| fast_hot | 1 MHz | 12.721 | 9.462 | **+34.4 %** |
| fast_hot | 10 MHz | 9.180 | 7.570 | **+21.3 %** |
| fast_hot | 100 MHz | 7.898 | 8.405 | -6.0 % |
| fast_hot | 1 GHz | 64.830 | 70.405 | -7.9 % |

![Input-referred noise density, model dashed and extracted solid](model_records_noise.png)

The model splits the OFCC noise into e_n, i_nx and i_nz and clamps a negative square at zero (see `model/README.md`). The number of clamped squares, three at each noise frequency of the model bench, and the largest rms residual of the fits are given for each corner so that you can judge where the model's inputs are weak.

| Corner | Clamped noise squares | Largest fit residual |
|---|---|---|
| tt | 49 | 15.8 % (network2k.c_fw) |
| slow_cold | 32 | 16.8 % (network2k.c_fw) |
| slow_hot | 35 | 16.6 % (network2k.c_fw) |
| fast_hot | 70 | 14.6 % (network2k.c_fw) |

## Both selects high

The model's figures use the setting `both`, in which the two feedback networks are in parallel and Cc is enabled. The extracted bandwidth and transimpedance come from `ac_cpd` at 0.5 pF, and the phase margin from `loop_both` (main loop). The phase margins at 2k and 5k from the CI `loop` bench are listed beside them for reference.

| Corner | Figure | Unit | Model | Extracted | Difference |
|---|---|---|---|---|---|
| tt | bandwidth, both | MHz | 245.1 | 264.5 | -7.3 % |
| tt | transimpedance at 1 MHz, both | Ohm | 1528 | 1528 | +0.0 % |
| tt | phase margin, both | deg | 59.1 | 62.3 | -5.1 % |
| tt | phase margin, 2k | deg | 63.9 | 68.1 | -6.1 % |
| tt | phase margin, 5k | deg | 63.6 | 67.4 | -5.6 % |
| tt | phase margin, both, replica loop | deg | not modelled | 62.1 | not compared |
| slow_cold | bandwidth, both | MHz | 197.9 | 208.3 | -5.0 % |
| slow_cold | transimpedance at 1 MHz, both | Ohm | 1664 | 1664 | +0.0 % |
| slow_cold | phase margin, both | deg | 65.3 | 67.2 | -2.8 % |
| slow_cold | phase margin, 2k | deg | 69.4 | 72.0 | -3.7 % |
| slow_cold | phase margin, 5k | deg | 69.0 | 71.1 | -2.9 % |
| slow_cold | phase margin, both, replica loop | deg | not modelled | 66.1 | not compared |
| slow_hot | bandwidth, both | MHz | 184.9 | 196.2 | -5.8 % |
| slow_hot | transimpedance at 1 MHz, both | Ohm | 1741 | 1741 | +0.0 % |
| slow_hot | phase margin, both | deg | 63.6 | 65.7 | -3.2 % |
| slow_hot | phase margin, 2k | deg | 67.8 | 70.6 | -4.1 % |
| slow_hot | phase margin, 5k | deg | 66.7 | 69.4 | -3.8 % |
| slow_hot | phase margin, both, replica loop | deg | not modelled | 64.6 | not compared |
| fast_hot | bandwidth, both | MHz | 287.0 | 314.1 | -8.6 % |
| fast_hot | transimpedance at 1 MHz, both | Ohm | 1397 | 1397 | +0.0 % |
| fast_hot | phase margin, both | deg | 50.8 | 55.0 | -7.6 % |
| fast_hot | phase margin, 2k | deg | 56.2 | 61.9 | -9.2 % |
| fast_hot | phase margin, 5k | deg | 55.8 | 61.7 | -9.6 % |
| fast_hot | phase margin, both, replica loop | deg | not modelled | 55.9 | not compared |

## Disagreements

For overshoot, 2k, 10 of 12 pairs differ by more than 10 %, at tt, slow_cold, slow_hot, fast_hot. The model is higher than the extracted core in 10 of them and lower in 0, and the differences run from +0.55 to +4.86 points.

For overshoot, 5k, 10 of 12 pairs differ by more than 10 %, at tt, slow_cold, slow_hot, fast_hot. The model is higher than the extracted core in 10 of them and lower in 0, and the differences run from +0.26 to +4.71 points.

For noise density, 5k, 5 of 28 pairs differ by more than 10 %, at tt, fast_hot. The model is higher than the extracted core in 3 of them and lower in 2, and the differences run from -11.1 to +34.4 %.

25 of 108 model and extracted pairs differ by more than 10 %:

| Corner | Figure | Model | Extracted | Difference |
|---|---|---|---|---|
| tt | overshoot, 2k at 0.2 pF | 0.55 % | 0.00 % | **+0.55 points (extracted under 0.01 %)** |
| tt | overshoot, 5k at 0.2 pF | 0.26 % | 0.00 % | **+0.26 points (extracted under 0.01 %)** |
| tt | overshoot, 2k at 0.5 pF | 4.23 % | 0.85 % | **+3.38 points (+396.2 %)** |
| tt | overshoot, 5k at 0.5 pF | 4.20 % | 1.28 % | **+2.92 points (+228.2 %)** |
| tt | overshoot, 2k at 1 pF | 12.09 % | 8.61 % | **+3.48 points (+40.4 %)** |
| tt | overshoot, 5k at 1 pF | 12.62 % | 9.58 % | **+3.04 points (+31.7 %)** |
| slow_cold | overshoot, 2k at 0.5 pF | 0.59 % | 0.00 % | **+0.59 points (extracted under 0.01 %)** |
| slow_cold | overshoot, 5k at 0.5 pF | 0.56 % | 0.00 % | **+0.56 points (extracted under 0.01 %)** |
| slow_cold | overshoot, 2k at 1 pF | 6.42 % | 4.29 % | **+2.13 points (+49.5 %)** |
| slow_cold | overshoot, 5k at 1 pF | 6.98 % | 5.36 % | **+1.63 points (+30.4 %)** |
| slow_hot | overshoot, 2k at 0.5 pF | 1.45 % | 0.00 % | **+1.45 points (extracted under 0.01 %)** |
| slow_hot | overshoot, 5k at 0.5 pF | 1.91 % | 0.29 % | **+1.62 points (+548.6 %)** |
| slow_hot | overshoot, 2k at 1 pF | 7.96 % | 5.63 % | **+2.33 points (+41.4 %)** |
| slow_hot | overshoot, 5k at 1 pF | 9.29 % | 7.27 % | **+2.02 points (+27.7 %)** |
| fast_hot | overshoot, 2k at 0.2 pF | 5.46 % | 0.81 % | **+4.65 points (+570.4 %)** |
| fast_hot | overshoot, 5k at 0.2 pF | 5.16 % | 0.83 % | **+4.33 points (+521.6 %)** |
| fast_hot | overshoot, 2k at 0.5 pF | 11.68 % | 6.82 % | **+4.86 points (+71.3 %)** |
| fast_hot | overshoot, 5k at 0.5 pF | 12.02 % | 7.31 % | **+4.71 points (+64.4 %)** |
| fast_hot | overshoot, 2k at 1 pF | 20.96 % | 16.44 % | **+4.52 points (+27.5 %)** |
| fast_hot | overshoot, 5k at 1 pF | 21.81 % | 17.20 % | **+4.61 points (+26.8 %)** |
| tt | noise density at 1 MHz | 10.07 pA/rtHz | 8.45 pA/rtHz | **+19.3 %** |
| fast_hot | noise density at 1 kHz | 220.34 pA/rtHz | 247.08 pA/rtHz | **-10.8 %** |
| fast_hot | noise density at 10 kHz | 62.86 pA/rtHz | 70.69 pA/rtHz | **-11.1 %** |
| fast_hot | noise density at 1 MHz | 12.72 pA/rtHz | 9.46 pA/rtHz | **+34.4 %** |
| fast_hot | noise density at 10 MHz | 9.18 pA/rtHz | 7.57 pA/rtHz | **+21.3 %** |

## Checks and failures

At 0.5 pF `bench/records_ac.sp` must give the figures of `bench/ac.sp`. Over 16 figures the largest difference is 0 % (bw_2k_mhz at tt).

The overshoot of the step bench can be set against the step response that the transimpedance of the `ac` run implies (2/pi times the integral of Re H sin(wt)/w over the sweep, to 30 ns). If the two extracted columns agree, a difference from the model lies in the model's transfer function and not in the way overshoot is measured.

| Corner | Setting | Step bench, extracted (%) | From the ac run, extracted (%) | Model (%) |
|---|---|---|---|---|
| tt | 2k | 0.85 | 0.82 | 4.23 |
| tt | 5k | 1.28 | 1.25 | 4.20 |
| slow_cold | 2k | 0.00 | 0.00 | 0.59 |
| slow_cold | 5k | 0.00 | 0.00 | 0.56 |
| slow_hot | 2k | 0.00 | 0.00 | 1.45 |
| slow_hot | 5k | 0.29 | 0.26 | 1.91 |
| fast_hot | 2k | 6.82 | 6.76 | 11.68 |
| fast_hot | 5k | 7.31 | 7.18 | 12.02 |

Every run gave its figures, and every model figure could be computed.
