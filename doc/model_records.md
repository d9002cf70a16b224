<!-- Written by model/records.py (make records or make records-doc) from the run folders in build/records. Change the script, not this file. -->

# OFCC model against the transistors

The small-signal model of `model/` is fitted at each corner to the characterisation that the model bench writes from the extracted core, and its figures are set here beside those of the transistor benches. Three questions are covered: how well the model follows the photodiode capacitance C_pd, how well it gives the noise density over the whole noise sweep, and how well it predicts the third gain code, in which both selects are high (about 1.43 kOhm, with Cc enabled because ccen follows sel2k). A model figure that differs from its transistor figure by more than 10 % is printed in bold and listed under Disagreements.

## Runs

Every figure below comes from `make records` on commit 2b897cd, at the corner named in its row or column. The make target ran these commands:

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
| bandwidth, 2k | 12 | 0 | -2.7 % | fast_hot, 0.5 pF |
| bandwidth, 5k | 12 | 0 | -2.5 % | slow_cold, 0.2 pF |
| overshoot, 2k | 12 | 3 | -1.09 points (-6.6 %) | fast_hot, 1 pF |
| overshoot, 5k | 12 | 4 | **-0.57 points (-10.7 %)** | slow_cold, 1 pF |
| noise, 5k | 12 | 0 | +2.9 % | fast_hot, 1 pF |
| noise density, 5k | 28 | 11 | **+20.5 %** | fast_hot, 100 kHz |
| bandwidth, both | 4 | 0 | -3.7 % | slow_hot |
| transimpedance at 1 MHz, both | 4 | 0 | -0.0 % | fast_hot |
| phase margin, both | 4 | 0 | +0.9 % | fast_hot |
| phase margin, 2k | 4 | 0 | -1.1 % | fast_hot |
| phase margin, 5k | 4 | 0 | -2.1 % | fast_hot |

## Photodiode capacitance

The model's figures over C_pd at every CI corner are listed first. Bandwidth is the first -3 dB point relative to 1 MHz, overshoot is that of a 20 uA step, and noise is the input-referred noise at 5 kOhm integrated from 1 kHz to 120 MHz.

| Corner | C_pd (pF) | Bandwidth 2k, model (MHz) | Bandwidth 5k, model (MHz) | Overshoot 2k, model (%) | Overshoot 5k, model (%) | Noise 5k, model (nA rms) |
|---|---|---|---|---|---|---|
| tt | 0.2 | 166.7 | 154.3 | 0.00 | 0.00 | 80.6 |
| tt | 0.3 | 175.8 | 163.5 | 0.00 | 0.00 | 80.6 |
| tt | 0.5 | 188.2 | 175.2 | 0.68 | 0.98 | 80.9 |
| tt | 0.7 | 191.6 | 177.7 | 3.50 | 4.21 | 81.8 |
| tt | 1 | 187.5 | 172.4 | 8.11 | 9.15 | 84.2 |
| slow_cold | 0.2 | 124.8 | 116.2 | 0.00 | 0.00 | 68.6 |
| slow_cold | 0.3 | 131.1 | 122.6 | 0.00 | 0.00 | 68.5 |
| slow_cold | 0.5 | 142.3 | 133.8 | 0.00 | 0.00 | 68.9 |
| slow_cold | 0.7 | 149.4 | 140.1 | 0.60 | 0.95 | 69.7 |
| slow_cold | 1 | 151.8 | 141.3 | 3.95 | 4.78 | 72.0 |
| slow_hot | 0.2 | 120.7 | 114.5 | 0.00 | 0.00 | 84.3 |
| slow_hot | 0.3 | 126.8 | 120.8 | 0.00 | 0.00 | 84.2 |
| slow_hot | 0.5 | 136.8 | 130.5 | 0.03 | 0.21 | 84.7 |
| slow_hot | 0.7 | 142.1 | 134.6 | 1.60 | 2.49 | 85.9 |
| slow_hot | 1 | 142.5 | 133.5 | 5.44 | 6.85 | 89.1 |
| fast_hot | 0.2 | 231.1 | 213.9 | 0.46 | 0.54 | 90.5 |
| fast_hot | 0.3 | 239.2 | 221.8 | 1.88 | 2.26 | 90.5 |
| fast_hot | 0.5 | 242.6 | 224.5 | 5.93 | 6.80 | 90.9 |
| fast_hot | 0.7 | 237.0 | 218.0 | 10.01 | 11.17 | 91.8 |
| fast_hot | 1 | 223.6 | 204.4 | 15.35 | 16.76 | 94.4 |

The transistor runs are at 0.2, 0.5 and 1.0 pF. The 0.5 pF figures come from the CI decks and the others from the record decks.

| Corner | C_pd (pF) | Figure | Unit | Model | Extracted | Difference |
|---|---|---|---|---|---|---|
| tt | 0.2 | bandwidth, 2k | MHz | 166.7 | 169.6 | -1.7 % |
| tt | 0.2 | bandwidth, 5k | MHz | 154.3 | 157.3 | -1.9 % |
| tt | 0.2 | overshoot, 2k | % | 0.00 | 0.00 | -0.00 points (extracted under 0.01 %) |
| tt | 0.2 | overshoot, 5k | % | 0.00 | 0.00 | -0.00 points (extracted under 0.01 %) |
| tt | 0.2 | noise, 5k | nA | 80.6 | 80.1 | +0.7 % |
| tt | 0.5 | bandwidth, 2k | MHz | 188.2 | 191.9 | -1.9 % |
| tt | 0.5 | bandwidth, 5k | MHz | 175.2 | 178.0 | -1.6 % |
| tt | 0.5 | overshoot, 2k | % | 0.68 | 0.85 | **-0.17 points (-20.3 %)** |
| tt | 0.5 | overshoot, 5k | % | 0.98 | 1.28 | **-0.30 points (-23.3 %)** |
| tt | 0.5 | noise, 5k | nA | 80.9 | 79.9 | +1.3 % |
| tt | 1 | bandwidth, 2k | MHz | 187.5 | 191.5 | -2.1 % |
| tt | 1 | bandwidth, 5k | MHz | 172.4 | 175.5 | -1.8 % |
| tt | 1 | overshoot, 2k | % | 8.11 | 8.61 | -0.50 points (-5.8 %) |
| tt | 1 | overshoot, 5k | % | 9.15 | 9.58 | -0.43 points (-4.5 %) |
| tt | 1 | noise, 5k | nA | 84.2 | 82.5 | +2.1 % |
| slow_cold | 0.2 | bandwidth, 2k | MHz | 124.8 | 126.6 | -1.4 % |
| slow_cold | 0.2 | bandwidth, 5k | MHz | 116.2 | 119.2 | -2.5 % |
| slow_cold | 0.2 | overshoot, 2k | % | 0.00 | 0.00 | -0.00 points (extracted under 0.01 %) |
| slow_cold | 0.2 | overshoot, 5k | % | 0.00 | 0.00 | -0.00 points (extracted under 0.01 %) |
| slow_cold | 0.2 | noise, 5k | nA | 68.6 | 68.9 | -0.5 % |
| slow_cold | 0.5 | bandwidth, 2k | MHz | 142.3 | 144.3 | -1.4 % |
| slow_cold | 0.5 | bandwidth, 5k | MHz | 133.8 | 136.3 | -1.9 % |
| slow_cold | 0.5 | overshoot, 2k | % | 0.00 | 0.00 | -0.00 points (extracted under 0.01 %) |
| slow_cold | 0.5 | overshoot, 5k | % | 0.00 | 0.00 | -0.00 points (extracted under 0.01 %) |
| slow_cold | 0.5 | noise, 5k | nA | 68.9 | 68.7 | +0.3 % |
| slow_cold | 1 | bandwidth, 2k | MHz | 151.8 | 154.1 | -1.5 % |
| slow_cold | 1 | bandwidth, 5k | MHz | 141.3 | 143.3 | -1.4 % |
| slow_cold | 1 | overshoot, 2k | % | 3.95 | 4.29 | -0.35 points (-8.1 %) |
| slow_cold | 1 | overshoot, 5k | % | 4.78 | 5.36 | **-0.57 points (-10.7 %)** |
| slow_cold | 1 | noise, 5k | nA | 72.0 | 71.0 | +1.3 % |
| slow_hot | 0.2 | bandwidth, 2k | MHz | 120.7 | 122.2 | -1.2 % |
| slow_hot | 0.2 | bandwidth, 5k | MHz | 114.5 | 116.9 | -2.1 % |
| slow_hot | 0.2 | overshoot, 2k | % | 0.00 | 0.00 | -0.00 points (extracted under 0.01 %) |
| slow_hot | 0.2 | overshoot, 5k | % | 0.00 | 0.00 | -0.00 points (extracted under 0.01 %) |
| slow_hot | 0.2 | noise, 5k | nA | 84.3 | 85.1 | -1.0 % |
| slow_hot | 0.5 | bandwidth, 2k | MHz | 136.8 | 139.0 | -1.6 % |
| slow_hot | 0.5 | bandwidth, 5k | MHz | 130.5 | 132.9 | -1.8 % |
| slow_hot | 0.5 | overshoot, 2k | % | 0.03 | 0.00 | +0.03 points (extracted under 0.01 %) |
| slow_hot | 0.5 | overshoot, 5k | % | 0.21 | 0.29 | **-0.08 points (-28.7 %)** |
| slow_hot | 0.5 | noise, 5k | nA | 84.7 | 84.9 | -0.2 % |
| slow_hot | 1 | bandwidth, 2k | MHz | 142.5 | 145.3 | -1.9 % |
| slow_hot | 1 | bandwidth, 5k | MHz | 133.5 | 135.8 | -1.7 % |
| slow_hot | 1 | overshoot, 2k | % | 5.44 | 5.63 | -0.19 points (-3.4 %) |
| slow_hot | 1 | overshoot, 5k | % | 6.85 | 7.27 | -0.42 points (-5.8 %) |
| slow_hot | 1 | noise, 5k | nA | 89.1 | 88.4 | +0.9 % |
| fast_hot | 0.2 | bandwidth, 2k | MHz | 231.1 | 236.8 | -2.4 % |
| fast_hot | 0.2 | bandwidth, 5k | MHz | 213.9 | 216.1 | -1.0 % |
| fast_hot | 0.2 | overshoot, 2k | % | 0.46 | 0.81 | **-0.35 points (-43.4 %)** |
| fast_hot | 0.2 | overshoot, 5k | % | 0.54 | 0.83 | **-0.29 points (-35.2 %)** |
| fast_hot | 0.2 | noise, 5k | nA | 90.5 | 89.0 | +1.8 % |
| fast_hot | 0.5 | bandwidth, 2k | MHz | 242.6 | 249.3 | -2.7 % |
| fast_hot | 0.5 | bandwidth, 5k | MHz | 224.5 | 228.4 | -1.7 % |
| fast_hot | 0.5 | overshoot, 2k | % | 5.93 | 6.82 | **-0.88 points (-13.0 %)** |
| fast_hot | 0.5 | overshoot, 5k | % | 6.80 | 7.31 | -0.51 points (-7.0 %) |
| fast_hot | 0.5 | noise, 5k | nA | 90.9 | 88.8 | +2.3 % |
| fast_hot | 1 | bandwidth, 2k | MHz | 223.6 | 229.8 | -2.7 % |
| fast_hot | 1 | bandwidth, 5k | MHz | 204.4 | 209.3 | -2.3 % |
| fast_hot | 1 | overshoot, 2k | % | 15.35 | 16.44 | -1.09 points (-6.6 %) |
| fast_hot | 1 | overshoot, 5k | % | 16.76 | 17.20 | -0.44 points (-2.6 %) |
| fast_hot | 1 | noise, 5k | nA | 94.4 | 91.8 | +2.9 % |

![Bandwidth and overshoot against C_pd](model_records_cpd.png)

## Noise density

The input-referred noise density at 5 kOhm and C_pd = 0.5 pF is compared at the decades of the noise bench's sweep (1 kHz to 1 GHz). The extracted density is inoise_spectrum of the `noise` bench, and the model's is `model.input_noise_density`.

| Corner | Frequency | Model (pA/rtHz) | Extracted (pA/rtHz) | Difference |
|---|---|---|---|---|
| tt | 1 kHz | 252.537 | 215.816 | **+17.0 %** |
| tt | 10 kHz | 73.341 | 62.338 | **+17.7 %** |
| tt | 100 kHz | 21.474 | 19.232 | **+11.7 %** |
| tt | 1 MHz | 8.855 | 8.446 | +4.8 % |
| tt | 10 MHz | 6.824 | 6.736 | +1.3 % |
| tt | 100 MHz | 7.739 | 7.632 | +1.4 % |
| tt | 1 GHz | 57.581 | 62.505 | -7.9 % |
| slow_cold | 1 kHz | 202.256 | 175.290 | **+15.4 %** |
| slow_cold | 10 kHz | 59.105 | 51.095 | **+15.7 %** |
| slow_cold | 100 kHz | 16.865 | 15.941 | +5.8 % |
| slow_cold | 1 MHz | 7.573 | 7.109 | +6.5 % |
| slow_cold | 10 MHz | 5.822 | 5.708 | +2.0 % |
| slow_cold | 100 MHz | 6.602 | 6.657 | -0.8 % |
| slow_cold | 1 GHz | 52.130 | 55.785 | -6.6 % |
| slow_hot | 1 kHz | 244.385 | 222.020 | **+10.1 %** |
| slow_hot | 10 kHz | 70.814 | 63.898 | **+10.8 %** |
| slow_hot | 100 kHz | 21.366 | 19.663 | +8.7 % |
| slow_hot | 1 MHz | 9.059 | 8.666 | +4.5 % |
| slow_hot | 10 MHz | 6.978 | 6.950 | +0.4 % |
| slow_hot | 100 MHz | 8.246 | 8.319 | -0.9 % |
| slow_hot | 1 GHz | 76.149 | 84.184 | -9.5 % |
| fast_hot | 1 kHz | 296.060 | 247.077 | **+19.8 %** |
| fast_hot | 10 kHz | 85.177 | 70.690 | **+20.5 %** |
| fast_hot | 100 kHz | 26.037 | 21.606 | **+20.5 %** |
| fast_hot | 1 MHz | 9.859 | 9.462 | +4.2 % |
| fast_hot | 10 MHz | 7.573 | 7.570 | +0.0 % |
| fast_hot | 100 MHz | 8.707 | 8.405 | +3.6 % |
| fast_hot | 1 GHz | 63.291 | 70.405 | **-10.1 %** |

![Input-referred noise density, model dashed and extracted solid](model_records_noise.png)

The model splits the OFCC noise into e_n, i_nx and i_nz and clamps a negative square at zero (see `model/README.md`). The number of clamped squares, three at each noise frequency of the model bench, and the largest rms residual of the fits are given for each corner so that you can judge where the model's inputs are weak.

| Corner | Clamped noise squares | Largest fit residual |
|---|---|---|
| tt | 54 | 15.8 % (network2k.c_fw) |
| slow_cold | 49 | 16.8 % (network2k.c_fw) |
| slow_hot | 54 | 16.6 % (network2k.c_fw) |
| fast_hot | 70 | 14.6 % (network2k.c_fw) |

## Both selects high

The model's figures use the setting `both`, in which the two feedback networks are in parallel and Cc is enabled. The extracted bandwidth and transimpedance come from `ac_cpd` at 0.5 pF, and the phase margin from `loop_both` (main loop). The phase margins at 2k and 5k from the CI `loop` bench are listed beside them for reference.

| Corner | Figure | Unit | Model | Extracted | Difference |
|---|---|---|---|---|---|
| tt | bandwidth, both | MHz | 257.2 | 264.5 | -2.8 % |
| tt | transimpedance at 1 MHz, both | Ohm | 1528 | 1528 | -0.0 % |
| tt | phase margin, both | deg | 62.5 | 62.3 | +0.4 % |
| tt | phase margin, 2k | deg | 67.4 | 68.1 | -1.0 % |
| tt | phase margin, 5k | deg | 66.7 | 67.4 | -1.0 % |
| tt | phase margin, both, replica loop | deg | not modelled | 62.1 | not compared |
| slow_cold | bandwidth, both | MHz | 200.8 | 208.3 | -3.6 % |
| slow_cold | transimpedance at 1 MHz, both | Ohm | 1664 | 1664 | -0.0 % |
| slow_cold | phase margin, both | deg | 67.5 | 67.2 | +0.5 % |
| slow_cold | phase margin, 2k | deg | 71.6 | 72.0 | -0.6 % |
| slow_cold | phase margin, 5k | deg | 71.0 | 71.1 | -0.1 % |
| slow_cold | phase margin, both, replica loop | deg | not modelled | 66.1 | not compared |
| slow_hot | bandwidth, both | MHz | 189.0 | 196.2 | -3.7 % |
| slow_hot | transimpedance at 1 MHz, both | Ohm | 1741 | 1741 | +0.0 % |
| slow_hot | phase margin, both | deg | 65.8 | 65.7 | +0.2 % |
| slow_hot | phase margin, 2k | deg | 70.0 | 70.6 | -0.9 % |
| slow_hot | phase margin, 5k | deg | 68.9 | 69.4 | -0.7 % |
| slow_hot | phase margin, both, replica loop | deg | not modelled | 64.6 | not compared |
| fast_hot | bandwidth, both | MHz | 308.2 | 314.1 | -1.9 % |
| fast_hot | transimpedance at 1 MHz, both | Ohm | 1397 | 1397 | -0.0 % |
| fast_hot | phase margin, both | deg | 55.5 | 55.0 | +0.9 % |
| fast_hot | phase margin, 2k | deg | 61.3 | 61.9 | -1.1 % |
| fast_hot | phase margin, 5k | deg | 60.4 | 61.7 | -2.1 % |
| fast_hot | phase margin, both, replica loop | deg | not modelled | 55.9 | not compared |

## Disagreements

For overshoot, 2k, 3 of 12 pairs differ by more than 10 %, at tt, fast_hot. The model is higher than the extracted core in 0 of them and lower in 3, and the differences run from -0.88 to -0.17 points.

For overshoot, 5k, 4 of 12 pairs differ by more than 10 %, at tt, slow_cold, slow_hot, fast_hot. The model is higher than the extracted core in 0 of them and lower in 4, and the differences run from -0.57 to -0.08 points.

For noise density, 5k, 11 of 28 pairs differ by more than 10 %, at tt, slow_cold, slow_hot, fast_hot. The model is higher than the extracted core in 10 of them and lower in 1, and the differences run from -10.1 to +20.5 %.

18 of 108 model and extracted pairs differ by more than 10 %:

| Corner | Figure | Model | Extracted | Difference |
|---|---|---|---|---|
| tt | overshoot, 2k at 0.5 pF | 0.68 % | 0.85 % | **-0.17 points (-20.3 %)** |
| tt | overshoot, 5k at 0.5 pF | 0.98 % | 1.28 % | **-0.30 points (-23.3 %)** |
| slow_cold | overshoot, 5k at 1 pF | 4.78 % | 5.36 % | **-0.57 points (-10.7 %)** |
| slow_hot | overshoot, 5k at 0.5 pF | 0.21 % | 0.29 % | **-0.08 points (-28.7 %)** |
| fast_hot | overshoot, 2k at 0.2 pF | 0.46 % | 0.81 % | **-0.35 points (-43.4 %)** |
| fast_hot | overshoot, 5k at 0.2 pF | 0.54 % | 0.83 % | **-0.29 points (-35.2 %)** |
| fast_hot | overshoot, 2k at 0.5 pF | 5.93 % | 6.82 % | **-0.88 points (-13.0 %)** |
| tt | noise density at 1 kHz | 252.54 pA/rtHz | 215.82 pA/rtHz | **+17.0 %** |
| tt | noise density at 10 kHz | 73.34 pA/rtHz | 62.34 pA/rtHz | **+17.7 %** |
| tt | noise density at 100 kHz | 21.47 pA/rtHz | 19.23 pA/rtHz | **+11.7 %** |
| slow_cold | noise density at 1 kHz | 202.26 pA/rtHz | 175.29 pA/rtHz | **+15.4 %** |
| slow_cold | noise density at 10 kHz | 59.11 pA/rtHz | 51.10 pA/rtHz | **+15.7 %** |
| slow_hot | noise density at 1 kHz | 244.38 pA/rtHz | 222.02 pA/rtHz | **+10.1 %** |
| slow_hot | noise density at 10 kHz | 70.81 pA/rtHz | 63.90 pA/rtHz | **+10.8 %** |
| fast_hot | noise density at 1 kHz | 296.06 pA/rtHz | 247.08 pA/rtHz | **+19.8 %** |
| fast_hot | noise density at 10 kHz | 85.18 pA/rtHz | 70.69 pA/rtHz | **+20.5 %** |
| fast_hot | noise density at 100 kHz | 26.04 pA/rtHz | 21.61 pA/rtHz | **+20.5 %** |
| fast_hot | noise density at 1 GHz | 63.29 pA/rtHz | 70.41 pA/rtHz | **-10.1 %** |

## Checks and failures

At 0.5 pF `bench/records_ac.sp` must give the figures of `bench/ac.sp`. Over 16 figures the largest difference is 0 % (bw_2k_mhz at tt).

The overshoot of the step bench can be set against the step response that the transimpedance of the `ac` run implies (2/pi times the integral of Re H sin(wt)/w over the sweep, to 30 ns). If the two extracted columns agree, a difference from the model lies in the model's transfer function and not in the way overshoot is measured.

| Corner | Setting | Step bench, extracted (%) | From the ac run, extracted (%) | Model (%) |
|---|---|---|---|---|
| tt | 2k | 0.85 | 0.82 | 0.68 |
| tt | 5k | 1.28 | 1.25 | 0.98 |
| slow_cold | 2k | 0.00 | 0.00 | 0.00 |
| slow_cold | 5k | 0.00 | 0.00 | 0.00 |
| slow_hot | 2k | 0.00 | 0.00 | 0.03 |
| slow_hot | 5k | 0.29 | 0.26 | 0.21 |
| fast_hot | 2k | 6.82 | 6.76 | 5.93 |
| fast_hot | 5k | 7.31 | 7.18 | 6.80 |

Every run gave its figures, and every model figure could be computed.
