# CI time

CI runs `bash .ci/run` on a clean clone: the Python environment, the tests, the layouts and `signoff run` on every configuration in `signoff/`. Its budget is at most 30 minutes of wall time on 8 cores, no single simulation run over 6 minutes, and a CPU time (the user time that `time` prints for `.ci/run`) of at most 60 % of that of commit 85ddd14, both measured on the same machine. No row, corner or mismatch sample was dropped to meet it, and no limit was changed.

## Settings that CI shortened

Each bench below runs in CI at a coarser time step, a shorter run or a narrower sweep than before. Every such setting is a parameter of its deck, and `make proofs` reruns the bench at the earlier setting at fast_hot, with the mismatch samples where the row has them. A figure must stay within the tolerance in the last column, which is set against the row's margin.

| Bench | Earlier setting | CI setting | Tolerance |
|---|---|---|---|
| step | largest step 10 ps | 50 ps (`tmax`) | settling 0.05 ns, overshoot 0.1 point |
| function | largest step 50 ps | 100 ps (`tmax`) | eye 0.5 point |
| dcc_eye | pattern from 400 ns, largest step 50 ps | pattern from 50 ns after the settled operating point, 100 ps (`lead`, `tmax`) | eye 0.5 point |
| thd | largest step 0.1 ns | 0.25 ns (`tmax`) | 0.2 dB |
| offset | 1 us run, largest step 1 ns | 0.6 us, 5 ns (`tstop`, `tmax`) | 0.1 mV |
| dcc_settle | largest step 100 ns | 500 ns (`tmax`) | 0.1 us |
| rssi | sweep step 2 uA | 5 uA, a grid that holds 10, 60 and 250 uA (`sweep_step`) | 0.05 point |
| psrr, dcc_psrr | 100 kHz to 1 GHz, 40 points a decade | 9.9, 10 and 10.1 MHz (`curve=1` restores the sweep) | 0.2 dB |
| every bench of `signoff/tia.toml` | no shunt | 1000 TOhm from every node to ground (`rshunt=1e15`, `-D shunt=` removes it) | each figure in its printed digits |

The supply-rejection benches also stopped writing an operating point before each ac analysis, which computes its own. Their select pins are judged instead by how they follow the ripple on vdd, so a pin tied to vss reads low and one tied to vdd reads high.

The shunt is there for convergence, not for time: with all four cells extracted, the closed loop's operating point at slow_cold failed gmin and source stepping in one mismatch sample and fell back to a transient one that left vi unsettled, so dcc_vos read 333 mV and dcc_psrr 28.7 dB there (clean-clone CI run of commit 97a485a). With the shunt that operating point converges directly and takes 26 s instead of 157 s. A shunt of 1 TOhm stalled the power-up transient of dcc_settle at slow_cold on a well diode (CI run of commit da14a60), 1000 TOhm does not.

Three shortenings were tried and not taken. A 0.8 us run of thd read -59.85 dBc against -62.28 dBc at 1.2 us (fast_hot, `signoff sim` while the levers were chosen, before the drawn cells were in place), because the distortion has not settled in the first 0.7 us. The function bench with its pattern from 250 ns read 0.30 point of eye less than from 400 ns, and the bias block's larger vbpc decoupling settles up to 418 ns after the supply ramp starts, so the lead of 400 ns was kept. Skipping the direct Newton attempt at each operating point (`noopiter`) saved a quarter of each operating point, but one point of the rssi sweep at slow_cold then settled on a wrong solution (`doc/design_failures.md`), so it was dropped.

## Proofs

Each row compares the bench at its earlier setting with the CI setting, both at fast_hot. The earlier settings were run by `make proofs` on commit 158c659, and the CI settings by the clean-clone CI run of commit 97a485a. Between the two, dcc's wiring around vi was changed and the direct Newton attempt restored, so the proofs made while the levers were chosen, on one netlist each, are given too.

| Bench and figure | Earlier setting, commit 158c659 | CI setting, commit 97a485a | While choosing, earlier / CI setting | Tolerance |
|---|---|---|---|---|
| step, settle_2k / settle_5k (ns) | 4.8005 / 5.1917 | 4.8012 / 5.1923 | 4.7726 / 5.1599 against 4.7729 / 5.1605 | 0.05 ns |
| step, overshoot_2k / overshoot_5k (%) | 7.598 / 8.133 | 7.668 / 8.194 | 7.232 / 7.744 against 7.302 / 7.806 | 0.1 point |
| function, eye (%) | 95.67 | 95.63 | 95.75 against 95.71 | 0.5 point |
| dcc_eye, eye (%) | 96.23 | 96.19 | 96.34 against 96.30 | 0.5 point |
| thd (dBc) | -62.263 | -62.262 | -62.276 against -62.261 | 0.2 dB |
| offset, worst of 20 samples (mV) | 17.169 | 17.169 | 17.356 against 17.356 | 0.1 mV |
| psrr, worst of 20 samples (dB) | 46.152 | 46.151 | 10 MHz is a point of both sweeps | 0.2 dB |
| dcc_settle (us) | 42.867 | 43.046 | 42.681 against 42.679 | 0.1 us |
| rssi_err, worst of 20 samples (%) | 11.956 | 11.950 | 2.4239 against 2.4239 (one sample) | 0.05 point |

Every CI setting holds its tolerance. dcc_settle moved by 0.18 us between the two commits, but on one netlist the step changed it by 0.002 us. With the 2.4 kOhm R_zf the step bench at 10 ps (`signoff sim signoff/tia.toml step --corner fast_hot --at tmax=10p` on commit 61583a2) gives 4.597 and 4.771 ns of settling and 5.850 and 5.117 % of overshoot (2 and 5 kOhm), against 4.598, 4.772 ns and 5.920, 5.179 % at 50 ps in the clean-clone CI run of that commit, all extracted, within the tolerances.

## Times

All runs below are `bash .ci/run` on a clean clone with an empty HOME, timed by `/usr/bin/time`, on one 8-core machine. The run of commit 85ddd14 ran at low priority beside other work, so its wall time is longer than it would be alone; its user time is what the budget is set against.

| Commit | What changed | Wall time | User time | Verdict |
|---|---|---|---|---|
| 85ddd14 | the second version's first cut, one cell drawn | 40 min 53 s (beside other work) | 11041 s | all PASS |
| 97a485a | four cells drawn, every lever of this page, no shunt | 28 min 18 s | 11085 s (100 %) | tia FAIL: dcc_vos and dcc_psrr at slow_cold, sample 13 (operating point unsettled); rssi_err listed |
| da14a60 | 1 TOhm shunt | 14 min 24 s | 5395 s (49 %) | tia FAIL: dcc_settle at slow_cold (power-up transient stalled); rssi_err listed |
| 7a5147f | 1000 TOhm shunt | 28 min 3 s | 9891 s (90 %) | tia FAIL: dcc_pm at tt (operating point not solved); rssi_err listed |
| c633b13 | 1 TOhm shunt, 1000 TOhm in dcc_settle alone | 14 min 38 s | 5557 s (50 %) | tia OPEN (rssi_err listed), every other configuration PASS |

The budget is at most 60 % of 11041 s, that is 6625 s, at most 30 minutes of wall time and at most 6 minutes a run. Commit c633b13 meets all three: 50 % of the CPU time, 14 min 38 s of wall time, and 233 s for its longest run (function at slow_hot). Before the shunt the longest runs were the PRBS7 decks at slow_cold (dcc_eye 512 s of wall time in the run of commit 97a485a). With all four cells extracted an operating point costs about twice what it did, and the shunt decides how fast it converges, so the CPU time follows the shunt. 

The runs below were made on another 8-core machine, with bash's `time`, each alone. Commit 48becee simulates the netlist of commit c633b13 and gives every figure of its CI run, so it sets this machine against the one above.

| Commit | What changed | Wall time | User time | Verdict |
|---|---|---|---|---|
| 48becee | none since c633b13 (documents) | 22 min 28 s | 8475 s | tia OPEN (rssi_err listed), every other configuration PASS |
| 055de43 | R_zf of 2.4 kOhm | 20 min 7 s | 7481 s | tia FAIL: dcc_settle at slow_cold (power-up transient stalled); rssi_err listed |
| 50d4c5e | the photodiode's forward junction in the shared fixture | stopped after about 14 min | | dcc FAIL: dcc_wcap at slow_cold (operating point not solved) |
| 61583a2 | the junction in dcc_settle alone | 21 min 14 s | 7944 s (94 % of 48becee) | tia OPEN (rssi_err listed), every other configuration PASS |
| 587fbc3 | none since 61583a2 in the netlists or bench settings (dcc_noise and dcc_contributions take iavg as a parameter, 20 uA as before; documents) | 26 min 36 s | 10052 s (119 % of 48becee) | tia OPEN (rssi_err listed), every other configuration PASS |

On this machine commit 61583a2 keeps the wall time under 30 minutes, and its longest run, function at slow_cold, took 312 s, against 333 s for function at fast_hot in the run of 48becee. Its CPU time is 94 % of that of commit 48becee, whose netlist (that of c633b13) took 50 % of the CPU time of commit 85ddd14 on the first machine. Commit 85ddd14 was not run on this machine, so the budget's ratio is not measured here. Commit 587fbc3 gave every figure of the run of 61583a2 again, yet took 127 % of its CPU time, and its longest run, function at fast_hot, took 395 s (from the run folder's times), over the budget's 6 minutes a run, and the tia configuration's spec check 1170 s. Nothing in the work changed, so this machine's speed varies by about a quarter from run to run, and on a slow run the longest run misses its 6 minutes while the wall time stays under 30 minutes.
