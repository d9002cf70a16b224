# Measurements

The benches write ngspice raw files, and this package reads them, checks that every run is complete and prints the figures as `name = number` lines. You run it from the project root as

    python3 -m measure BENCH --stop STOP [options]

It reads `$SIGNOFF_DIR/BENCH.raw` unless you give `--raw PATH`. It exits 0 and prints every figure, or exits 1 with one line on stderr that gives the reason and prints nothing on stdout. It needs numpy and scipy in the Python that runs it.

## Writing a bench

Every deck must use `set appendwrite` and write one plot per analysis into `BENCH.raw`, binary or ascii, in the order of the table below. Vector names are the ones ngspice writes (`v(outp)`, `i(vzcm)`). An op plot holds `v(vdd) v(sel2k) v(sel5k)`. A group of plots belongs to one gain setting, and `--settings` lists the settings of the groups in order. The settings are `2k` (sel2k high), `5k` (sel5k high) and `both` (both selects high, about 1.43 kOhm), and the figures of a group carry its setting in their names (`bw_both_mhz`).

| bench | plots per setting | vectors of the analysis plots | default settings |
|---|---|---|---|
| ac | op, ac | frequency, v(outp), v(outn), i(vzcm) | 2k,5k |
| noise | op, noise | frequency, inoise_spectrum, onoise_spectrum | 5k |
| step | tran | time, v(drive), v(outp), v(outn), v(vdd), v(sel2k), v(sel5k) | 2k,5k |
| psrr | op, ac | frequency, v(outp), v(outn) | 2k,5k |
| offset | tran | time, v(outp), v(outn), v(vdd), v(sel2k), v(sel5k) | 5k |
| power | tran | time, v(vdd), i(vsup), v(sel2k), v(sel5k) | 5k |
| op | op | v(vdd), v(sel2k), v(sel5k), and the device probes in devices.txt | 5k |
| thd | tran | time, v(drive), v(outp), v(outn), v(vdd), v(sel2k), v(sel5k) | 5k |
| function | tran | time, v(drive), v(lop), v(lon), v(vdd), v(sel2k), v(sel5k) | 2k,5k |
| loop | op, ac, ac | see the loop probe below | 2k,2k,5k,5k |

The ac bench drives `in` with an AC current of 1 A, so outp - outn is the transimpedance in Ohm. The psrr bench puts AC 1 on vdd. The power bench takes the current of the supply source `vsup`, which ngspice gives as negative while it sources. The op bench prints V_DS, V_DS,sat and the drain current of every probed device into `devices.txt` beside its raw file, and `vds_margin_mv` is the least V_DS - V_DS,sat among them. A device with under 1 nA counts as starved, with no margin. The step and function benches drive the photocurrent from `v(drive)`, which swings from 0 to 1 V with 100 ps edges.

## Options

| option | benches | meaning | default |
|---|---|---|---|
| --stop | all | tran stop time (s), ac sweep stop frequency (Hz) or dc sweep stop (V of drive) that every analysis plot must reach | required |
| --settings | all | settings of the plot groups, in order | see above |
| --start | function, dcc_eye | first bit judged (s) | 0 |
| --rate | function, dcc_eye | bit rate (b/s) | 155.52e6 |
| --freq | thd, psrr, dcc_psrr | fundamental or ripple frequency (Hz) | 10e6 |
| --periods | thd | whole periods of --freq analysed, at the end of the run | 10 |
| --fmin, --fmax | noise, dcc_noise | integration band (Hz) | 1e3, 120e6 |
| --currents | dcc_ac, dcc_vos, dcc_pm | average currents of the groups within each setting (A) | see the cancellation loop benches |
| --hp-at | dcc_ac | currents whose high-pass corners give hp_khz (A) | 20e-6,250e-6 |
| --bw-at | dcc_ac | currents whose bandwidths give bw_mhz (A) | 100e-6 |
| --window | dcc_range, dcc_settle | window of \|outp - outn\| (V) | 0.04 |
| --ipk | dcc_range, rssi | photocurrent per volt of v-sweep (A/V) | 1 |
| --events | dcc_settle | instants of power-up, step up and step down (s) | required |
| --ratio | rssi, dcc_off | sink current per rssi current (N) | 10 |
| --from, --to | rssi | photocurrent range judged (A) | 10e-6, 250e-6 |
| --floor | rssi | least current that the rssi error is taken relative to (A) | 60e-6 |

## Checks

A run is refused when any of these holds:

- the raw file is truncated, has a header line that is not understood, or has a plot with no points
- the plot kinds and their count differ from the table
- an analysis plot ends before `--stop` by more than 1e-6 relative
- two analysis plots hold identical data, which is what a failed alter leaves behind
- the select pins do not give the intended setting (a pin is high above 0.9 vdd and low below 0.1 vdd, and anything between fails)
- dcc_en is not high in a run of a cancellation loop bench
- v(xdut.vi) does not rise strictly with the listed average current within a setting
- a dc plot does not sweep v-sweep, or its sweep does not rise
- the drive of a dcc_settle run does not match `--events`
- a step or function run lacks a rising or a falling edge of v(drive), or a step edge has not settled to 1 % before the last 10 % of its interval
- a rising v(drive) gives a falling outp - outn in the step bench (swapped polarity)
- a figure cannot be computed (no -3 dB crossing inside the sweep, a noise sweep that does not cover the band, too few periods for THD, a loop gain that never crosses 1, no high-pass corner inside the sweep, an rssi sweep that does not cover `--from` to `--to`)

The setting of an ac, dc or noise plot is read from the op plot before it. A tran plot's setting is read at its last sample, and an op plot that no analysis follows is read by itself. The power bench checks the select pins only if the run wrote them.

## Figures

| bench | figure | definition |
|---|---|---|
| ac | ratio | \|Z5k\| / \|Z2k\| at 1 MHz |
| ac | bw_2k_mhz, bw_5k_mhz | first -3 dB crossing above 1 MHz relative to the 1 MHz value, interpolated in dB against log f |
| ac | z_2k_kohm, z_5k_kohm | \|v(outp) - v(outn)\| at 1 MHz |
| ac | peaking_2k_db, peaking_5k_db | largest response above 1 MHz over the 1 MHz value |
| ac | zc_ratio (zc_2k, zc_5k) | \|i(vzcm)\| at 1 MHz, worse setting |
| noise | irn_na | root of the integral of inoise_spectrum squared over the band, trapezoid on the sweep points |
| step | settle_2k_ns, settle_5k_ns | last exit from a 1 % band around the final value, worse edge |
| step | overshoot_2k_pct, overshoot_5k_pct | largest excursion beyond the final value, worse edge |
| step | settle_rise_2k_ns, overshoot_fall_5k_pct, ... | the same per edge |
| psrr | rejection_db (rejection_2k_db, rejection_5k_db) | -20 log10 \|v(outp) - v(outn)\| at --freq, worse setting |
| offset | vos_mv | \|mean(outp - outn)\| over the last 20 % of the run |
| power | p_mw | mean(-i(vsup) v(vdd)) over the last 20 % of the run |
| thd | thd_dbc | harmonics 2 to 5 of outp - outn over the last --periods periods |
| function | eye_pct (eye_2k_pct, eye_5k_pct) | 100 (lowest one - highest zero) / (mean one - mean zero), worse setting |
| function | latency_2k_ns, latency_5k_ns | median delay from drive edges to output midpoint crossings |
| loop | phase_margin_deg | worst of pm_main_2k_deg, pm_replica_2k_deg, pm_main_5k_deg, pm_replica_5k_deg |
| loop | fc_main_2k_mhz, ... | crossover frequency of each loop |
| dcc_range | range_ua (range_2k_ua, range_5k_ua) | largest photocurrent up to which \|outp - outn\| stays within --window at every point from the start of the sweep, interpolated where it leaves, worse setting; where it never leaves, the sweep's end, a lower bound, with a note on stderr |
| dcc_ac | hp_20_2k_khz, ... | first -3 dB crossing below 1 MHz relative to the 1 MHz value, going down, interpolated in dB against log f |
| dcc_ac | bw_20_2k_mhz, z_20_2k_kohm, ... | as bw and z of the ac bench |
| dcc_ac | hp_khz, bw_mhz | highest hp at the currents of --hp-at, lowest bw at the currents of --bw-at |
| dcc_eye | eye_pct, eye_2k_pct, latency_2k_ns, ... | as function |
| dcc_noise | irn_na (irn_5k_na) | as noise |
| dcc_vos | vos_mv (vos_0_5k_mv, vos_100_5k_mv) | \|v(outp) - v(outn)\| in the op plot, worst current |
| dcc_psrr | rejection_db (rejection_2k_db, rejection_5k_db) | as psrr |
| dcc_settle | settle_us (settle_power_2k_us, settle_up_2k_us, settle_down_2k_us, ...) | time from each event to the last exit of \|outp - outn\| from --window before the next event or the end of the run, worst event and setting |
| dcc_pm | phase_margin_deg (pm_20_2k_deg, ...) | phase margin of each loop with the sign of T kept, worst loop |
| dcc_pm | fc_20_2k_khz, ... | crossover frequency of each loop |
| dcc_off | vi_mv | v(xdut.vi) with both selects low |
| dcc_off | sink_ua | --ratio times i(vrssi) |
| rssi | err_pct (err_2k_pct, err_5k_pct) | 100 \|--ratio i(vrssi) - I\| / max(I, --floor), largest over the sweep points from --from to --to, worse setting |

A step edge is placed at the 50 % crossing of v(drive). Its initial value is the mean of outp - outn over up to 1 ns ending 100 ps before the edge, and its final value is the mean over the last 10 % of the time to the next edge or the end of the run. All means are time weighted.

The function bench takes the bit grid from the drive edges after `--start` and fails when they are off the `--rate` grid by more than a tenth of a bit. A bit is a one when v(drive) at its centre is above half the drive swing. The output v(lop) - v(lon) is sampled at each bit's start plus the latency plus half a bit. A closed eye gives a negative figure, which is printed and is not an error.

THD resamples outp - outn uniformly (256 points per period, cubic spline) over the last whole periods, because ngspice time steps are uneven.

## Loop probe

Each loop is broken between the OFCC output W (tp_a) and its feedback network (tp_b). The probe is a 0 V source and a 0 A current source, and it is transparent in the op point and in every other bench. The main loop and the replica loop each get their own probe:

    * main loop probe, W side tp_a, feedback side tp_b
    vprobe tp_b tp_a dc 0 ac {vm}
    iprobe 0 tp_b dc 0 ac {im}
    * replica loop probe
    vprober tpr_b tpr_a dc 0 ac {vr}
    iprober 0 tpr_b dc 0 ac {ir}

Every loop is written as three plots: an op plot, then an ac plot with voltage injection (the loop's source at AC 1, its current source at AC 0), then an ac plot with current injection (the source at AC 0, the current source at AC 1). The probe of the other loop stays at AC 0 in both. Use `alterparam` and `reset` to change the AC values between the runs, and use the same sweep in both. The ac plots must hold:

| loop | vectors written after each ac run |
|---|---|
| main | frequency v(tp_a) v(tp_b) i(vprobe) |
| replica | frequency v(tpr_a) v(tpr_b) i(vprober) |

The loops are written in the order main 2k, replica 2k, main 5k, replica 5k. The measurement checks that v(tp_b) - v(tp_a) is 1 in the first ac run and 0 in the second, so swapped or mislabelled runs fail.

The return ratio follows from Tian's method. Let the network at the break be described by the currents flowing into it at a and b, I_a = Y_a V_a + G V_b and I_b = Y_b V_b, where G carries the amplifier around the loop. The return ratio of the loop closed as 1/(1 + T) is T = G / (Y_a + Y_b). In the voltage-injection run V_b - V_a = 1 and I_a + I_b = 0, which gives

    Tv = -v(tp_a) / v(tp_b) = (G + Y_b) / Y_a

In the current-injection run V_a = V_b, and the unit current entering tp_b splits into I_a = i(vprobe) and I_b = 1 - i(vprobe), which gives

    Ti = i(vprobe) / (1 - i(vprobe)) = (Y_a + G) / Y_b

Both together give the return ratio, and substituting the two expressions confirms T = G / (Y_a + Y_b):

    T = (Tv Ti - 1) / (Tv + Ti + 2)

The current source must have an AC magnitude of exactly 1, because i(vprobe) is taken relative to it. The phase margin is 180 + arg T at the frequency where |T| falls through 1, with the phase unwrapped from the lowest frequency. T must be positive at the lowest frequency, or the run fails as a reversed probe. When |T| crosses 1 more than once, the smallest margin is reported. A loop with T = A0 / ((1 + s/p1)(1 + s/p2)) gives the familiar 180 - atan(fc/p1) - atan(fc/p2).

## Cancellation loop benches

These benches run with the average-photocurrent cancellation loop closed. Their op and tran plots also hold `v(dcc_en)`, which must be high in every run, and it is read like the select pins. The setting `open` (both selects low) is accepted by dcc_off alone, which checks that the loop stays off there.

| bench | plots per group | vectors of the analysis plots | default groups |
|---|---|---|---|
| dcc_range | op, dc | v(v-sweep), v(outp), v(outn) | 2k,5k |
| dcc_ac | op, ac | frequency, v(outp), v(outn) | 2k,5k at 20e-6,100e-6,250e-6 |
| dcc_eye | tran | as function, with v(dcc_en) | 2k,5k |
| dcc_noise | op, noise | as noise | 5k |
| dcc_vos | op | none, the op plot holds v(outp), v(outn), v(xdut.vi) | 5k at 0,100e-6 |
| dcc_psrr | op, ac | as psrr | 2k,5k |
| dcc_settle | tran | time, v(drive), v(outp), v(outn), v(vdd), v(sel2k), v(sel5k), v(dcc_en) | 2k,5k |
| dcc_pm | op, ac, ac | v(vi_a), v(outp), v(outn) in op; frequency, v(vi_a), v(vi_b), i(vprobe) in ac | 2k,5k at 20e-6,250e-6 |
| dcc_off | op | none, the op plot holds v(xdut.vi), i(vrssi) | open |
| rssi | op, dc | v(v-sweep), i(vrssi) | 2k,5k |

Where a bench takes `--currents`, the groups run per setting and then per current (`2k` at 20, 100 and 250 uA, then `5k` at the same). The op plot of each such group also holds `v(xdut.vi)`, and vi must rise strictly with the current within a setting, because a failed `alterparam` of the current leaves vi where it was. The figures carry the current in whole uA ahead of the setting (`hp_20_2k_khz`), so every current must be a whole number of uA.

A dc plot must sweep the voltage source of the drive. ngspice writes its scale as `v(v-sweep)` by itself, and a `write` that names `v-sweep` fails because ngspice reads the name as a difference. The photocurrent is `--ipk` times v-sweep, and the sweep must rise and reach `--stop`. In dcc_range a residual already outside the window at the first point gives the first point's current, which is printed as a measured failure. The rssi pin is measured through a 0 V source `vrssi` between the pin and its 20 kOhm load, placed so that i(vrssi) is positive when current flows out of the pin.

The dcc_settle deck steps the drive at the instants of `--events`, which are power-up, a step up and a step down, in that order. From 2 us after each event up to the next one, v(drive) must stay within 1 % of its span. At the second and third events it must change by more than 10 % of its span, rising at the second and falling at the third. An output still outside the window at the end of an interval gives the whole interval, which is printed as a lower bound with a note on stderr.

The dcc_pm deck breaks the loop with the loop probe above, with `vi_a` on the driving side, `vi_b` on the driven side and the sources `vprobe` and `iprobe`. The sign of T is kept. The phase is unwrapped from 0 deg when T is positive at the lowest frequency and from -180 deg when it is negative, so a loop turned positive reads a margin of 0 deg or less and is printed, not refused. The deck holds vi at the balance, and a group whose op plot puts `outp - outn` more than 5 mV from zero fails (DCC_PM_BALANCE), because its loop gain belongs to another operating point.

## Tests

The tests run small decks of ideal elements in `tests/cases/` and damage copies of their raw files. You run them from the project root with

    python3 -m pytest tests

They need ngspice on PATH and take about a minute.
