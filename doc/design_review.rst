Design review
=============

The architecture was reviewed before any circuit was designed, by reviewers who had only the
specification and the architecture. They worked concrete cases by hand and reported only faults that they
could show. The table keeps each finding, its severity, the fix taken into the architecture and the bench
or run that covers it. The figures of the failing cases are the reviewers' hand calculations on the
architecture. A covering run that does not exist yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The replica carries no photocurrent, so a zero bit sits at 0 V differential, on the threshold of a
       DC-coupled limiting pair, and a +40 mV offset closes the eye.
     - blocks function
     - The bench limiting stage is AC-coupled with a time constant of at least 1 us, precharged to the
       data's mean, and PRBS7 is balanced to one bit. The eye is taken at the limiting stage output.
     - function bench, rows ``function_tt`` and ``function``
   * - DR2
     - With its bulk at vss the nmos X output gains about 0.3 V of threshold, which caps X near 1.40 V at
       slow_cold and 3.0 V and starves the follower.
     - blocks every row at slow_cold
     - The window is written from all four stacks, the pmos output sits in a well tied to X, the follower
       sources are single long-channel devices and vref comes from a replica of the follower stack.
     - op bench, project row ``headroom`` (least V_DS - V_DS,sat at every corner), the sf and fs
       crossings at -40 C and 3.0 V (doc/crossings.md), thd at slow_cold
   * - DR3
     - At fast_hot R_F falls to 4.5 kOhm while the photodiode stays at 0.5 pF, so the 5 kOhm loop is the
       least damped one, with 11 to 18 % overshoot at the old C_Z ceiling.
     - blocks overshoot_5k
     - C_Z of 200 to 240 fF held by a fixed cap_cmim, zeta at least 0.7 at fast_hot, a quarter-size
       Z-copy leg, non-dominant time constants at most 300 ps in sum.
     - loop and step benches at every corner, ss MOS with bcs passives at 85 C (doc/crossings.md)
   * - DR4
     - Cc of 2.5 C_Z over-compensates the 2 kOhm loop, which sees R_F + R_sw + R_X, so its bandwidth
       falls to about 122 MHz, and to 98 MHz at the budget's +20 %.
     - blocks bw_2k
     - Cc near 1.1 C_Z, set by the loop bench for equal margin, with the crossover budgeted with
       alpha A_B, R_sw and R_X.
     - ac, step and loop benches at both settings
   * - DR5
     - A one-pole Z_t leaves out the mirror and buffer poles (18 to 29 % of bandwidth), and a model
       taken with both selects low never sees Cc or the closed switch.
     - blocks model_bw
     - alpha, beta and A_B get a pole each, Cc has its own enable (ccen), and the model bench
       characterises with ccen low and high, taking the switches as part of the feedback network.
     - the model bench (row ``model_bw`` in ``signoff/tia.toml``) at every corner in CI, and
       ``tests/test_model.py``, in which ideal one- and two-pole loops give their known bandwidth and the
       fitted OFCC is checked against a direct solve of the node equations
   * - DR6
     - At 80 uA and 0.30 V of mirror overdrive the mirrors give 5.2 to 6.2 pA/rtHz per half, and the
       total reaches 87 to 103 nA at fast_hot.
     - risks noise
     - X-stage current of 50 uA, mirror overdrive near 0.40 V, mirror g_m at most 250 uS at fast_hot,
       noise budget of 80 nA at fast_hot.
     - noise bench at every corner; per-device contributions in doc/noise_contributions.md
   * - DR7
     - A half's offset is R_F I_q times the mirror mismatch, and is largest at slow_cold, where a 20-sample
       worst passes 40 mV with 16 to 22 % probability at the old budget.
     - risks offset
     - X-stage current of 50 uA, quarter-size Z-copy leg, pmos mirror at 0.40 V, offset budgeted at
       slow_cold together with the mirror pole.
     - offset bench with 20 samples at every corner; 200 samples at slow_cold (doc/offset200.md)
   * - DR8
     - A run whose time axis ends early, or an alter that failed and wrote one plot twice, yields a short
       settling time and no falling edge.
     - risks every row at both settings
     - Every post script checks the number and kind of plots, each plot's stop, both edges, every expected
       crossing and the select levels, and fails otherwise.
     - measurement tests: truncated file, short time axis, duplicated plot, missing edge, wrong levels
   * - DR9
     - The Z copy carries the loop's error current, not the photocurrent, and a full-size leg slows the
       mirrors by half again.
     - minor
     - A quarter-size Z-copy leg. Later loops sense W.
     - ac bench prints ``zc_ratio``, the Z-copy current per unit input current at 1 MHz
   * - DR10
     - PRBS7 at 155.52 Mb/s is about 50 000 points per setting, and the whole run was 70 to 120
       CPU-minutes.
     - minor
     - psrr is an AC run, the function bench runs the pattern once per setting, the longest run stays
       within 10 minutes a corner.
     - the CI run's own timing (the spec check took 88 s on the schematic in the clean-clone CI run of
       commit 90b5bc8, and 582 s on the extracted core in that of commit 121e28d, whose whole run took
       11.2 minutes, on 8 cores)

Compensation zero on Z
----------------------

The second pass on the OFCC put an rppd in series with C_Zf, a change to the architecture's Z node. It was
reviewed in the same way by a reviewer who had only the specification, the architecture and a note of the
change. The reviewer worked the loop equation of the architecture with kit values of R_zf and C_Zf at each
corner and assumed R_X, C_in and the switch resistances, so the absolute figures of the review rest on
those assumptions. The schematic figures that the reviewer was given, 60.8 deg and 92.3 nA at fast_hot,
are from the CI run of commit 73002fb, before the pmos cascode line was changed. The table keeps its
findings beside the transistor-level runs that answer them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Z1
     - Cc sits beside the zero branch and lowers its pole, so the 2 kOhm loop would gain about half the
       phase of the 5 kOhm one, 57.5 deg and 10.2 % overshoot at fast_hot by hand.
     - risks overshoot_2k
     - Taken once the core was drawn. On the schematic the loops stayed balanced (60.9 and 61.0 deg at
       fast_hot, CI run of commit 0271f09), but on the extracted core with every well junction the
       2 kOhm loop fell to 59.8 deg and 9.08 % overshoot at fast_hot (``make wells``, commit ab79ee6).
       Cc got a 1.25 kOhm rppd in series and is 200 fF:
       61.7 deg and 6.8 % at fast_hot on the extracted core (commit 745e9a4).
     - loop and step benches at every corner, both settings
   * - Z2
     - A one-pole Z_t has no phase lead and overpredicts the 5 kOhm bandwidth at slow_hot by 9 to 21 %.
     - blocks model_bw
     - The model carries the R_zf and C_Zf branch, and Cc with its switch, as Z-port elements with kit
       values at each corner.
     - the model bench (row ``model_bw``) at every corner in CI, with the C_Zf and Cc branches of Z fitted at each
       corner (``model/README.md``)
   * - Z3
     - 60.8 deg at fast_hot implies 500 to 600 ps of non-dominant time constants, twice the architecture's
       300 ps, and the margin stays under the architecture's 65 deg.
     - risks stability, overshoot
     - Open. The stability row (45 deg) and the overshoot rows hold at every corner and at the
       crossings on the schematic, with 9.0 % at ss_bcs_hot the closest. The non-dominant poles are to be measured on the
       model bench.
     - loop bench, crossings run (doc/crossings.md)
   * - Z4
     - Extraction adds capacitance on Z and X, and a C_Zf trimmed to hold C_Z without R_zf moves the
       zero, so overshoot could grow from 7.0 to 8.4 % (5 kOhm) at fast_hot.
     - risks overshoot rows
     - R_zf C_Zf is held constant when C_Zf is trimmed, and the margin is judged on the extracted core.
       On the drawn core C_Zf is 10.6 um and R_zf 6.38 um, against 10.5 and 6.5 um on the schematic,
       which with R_cc gives 6.8 % (2 kOhm) and 7.3 % (5 kOhm) at fast_hot and 132.9 MHz at slow_hot
       on the extracted core (``signoff sim signoff/tia.toml ac step``, commit 745e9a4).
     - step and loop benches on the extracted core at every corner
   * - Z5
     - Noise of 92.3 nA at fast_hot is over the architecture's 80 nA budget, and R_zf adds only 0.2 nA of it.
     - risks noise
     - Open. The row (100 nA) holds at every corner. The per-device run puts 71 % of the noise power in
       the Z mirrors, 38 % in the undegenerated pmos mirror (doc/noise_contributions.md).
     - noise bench; contributions bench (make contributions)

The review found sound: the rppd capacitance of R_zf (1.08 fF, under 0.4 % on the zero), the zero
against the crossover (a ratio of 5.2 to 5.6 over the corners), the step tail (the zero is cancelled by a
closed-loop pole, 1 % settling within 8 ns), slewing of Z (at most 16 uA against 50 uA of class-AB
current), a second crossover above the zero (none), and the supply rejection of a 5 % R_zf mismatch.

Review of the first circuit
---------------------------

Before the core was drawn, the first circuit and the plan for drawing it were reviewed by a reviewer who
had the specification, the architecture, the tool notes, the netlists and the schematic's worst figures at
the four corners. The table keeps each repair made to the circuit and its benches at that step. Figures of
a failing case come from the CI run of commit 0271f09 or from a hand calculation, as the row says. Those of
a fix come from the runs it names, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Repair
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop bench built the four loops from ofcc and tia_fb, not from tia_core, so the stability row
       could never be judged on the drawn core.
     - blocks stability, extracted
     - tia_core has separate ports for each W and the head of its feedback string, strapped in tia_top,
       and the loop bench breaks the four loops at those port pairs.
     - loop bench at every corner
   * - R2
     - The op bench probes every device by its schematic name, and extraction numbers the devices anew,
       so the headroom run is void once the layout key moves the benches of ``tia.toml`` onto the
       extracted core.
     - blocks headroom
     - The op bench and the headroom row moved into ``signoff/tia_headroom.toml``, which keeps tia_core
       and bias on the schematic. ``make signoff`` runs every configuration in ``signoff/``, and
       ``make crossings`` runs op through a configuration of its own beside ac, step and loop.
     - ``signoff run signoff/tia_headroom.toml`` in CI; ``make crossings`` (doc/crossings.md)
   * - R3
     - Noise of 92.5 nA at fast_hot against the architecture's budget of 80 nA, with 38 % of the power in
       the undegenerated pmos mirrors. By hand, 80 nA needs that share cut about three times, a drop of
       0.4 to 0.75 V out of the X window.
     - risks noise
     - The pmos mirror has 1.9 kOhm rppd source degeneration at the least length (0.4 um), bounded by the
       phase margin at fast_hot and by xn2's headroom at slow_hot. Noise is 89.3 nA at fast_hot with
       61.2 deg of margin there (60.9 deg before), on commit 6d94130, and the headroom row keeps at least
       115 mV at every corner and crossing (``make crossings``, commit aaa39ea). The aim of 85 nA was not
       reached, and a lower figure needs a change of the X stage's current or of the mirror topology.
     - noise bench at every corner; ``make contributions`` (doc/noise_contributions.md); headroom row
       at every corner and crossing
   * - R4
     - The offset and power benches ramp the supply from 0 V, but ngspice first solved an operating
       point with vdd at 0 V, which in 19 of 84 runs converged only through its transient fallback and
       can leave a node unsettled.
     - risks offset, power
     - Both transients start with ``uic``, from 0 V as the ramp means. Every offset sample moved by under
       1 uV and the power by under 0.1 % (worst offset 23.2 mV, power at tt 4.53 mW, commit 67b2161), and
       no fallback note remains in the logs.
     - offset bench with 20 samples and power bench, at every corner
   * - R5
     - The pmos wells tied to a signal (xp2 at X, xbp2 at W, xp1 at np, xbp1 at bp) have a junction to
       the substrate that neither the PSP model nor Magic's extraction contains. The PCell well of xp2
       alone is about 17 fF, and the 5 kOhm overshoot at fast_hot rises about 0.026 points per fF at X.
     - risks overshoot_5k
     - ddnwpsub junctions sized from the drawn wells are placed at in, xr, outn and outp in tia_top and
       in the loop bench. The inner ones are added in an outside-CI run, first on the schematic with the
       PCell wells (8.9 % overshoot at fast_hot, 5 kOhm, ``make wells``, commit 31c7ce9), and now on
       the extracted core, whose netlist keeps the inner nets by name: 8.0 % at fast_hot and 9.6 % at
       the crossing ss_bcs_hot (``make wells``, commit 745e9a4). A 'tool:' row stands in
       ``signoff/pending``.
     - every bench through tia_top, with the junctions sized from the drawn wells since the core is
       drawn; ``make wells`` (doc/well_junctions.md)
   * - R6
     - The kit's LU.b, as the sign-off's DRC runs it, passes an N+ area that merely touches the ties
       grown by 20 um, so a W output nmos whose far end lies 22.7 um from the only tie passes.
     - blocks the specification's own rule script
     - An LU.b check of the project's own, ``layout/latchup.py`` (N+ outside NWell, less the ties grown
       by 20 um, must be empty), run by CI, with a 'tool:' row in ``signoff/pending``.
     - its tests on small drawn cases in ``tests/test_latchup.py``, and its run in CI
   * - R7
     - The side of the Cc plate from the square-root formula, 12.5959 um, is off the 5 nm grid, and the
       cmim PCell draws it there, so DRC fails.
     - blocks DRC
     - Every PCell size in the netlists is a literal on the 5 nm grid (Cc plate 12.595 um, later
       11.5 um with R_cc).
     - DRC of the drawn core

Review of the drawing step
--------------------------

The plan for drawing the core was reviewed by one reviewer who read the specification, the architecture,
the tool notes, the netlists of the first circuit and the plan, with the schematic's worst figures at the
four corners. Its findings were checked against the kit's DRC deck and the netlists. The figures of a
failing case are the reviewer's, and those of a fix come from the runs that the row names, on the
extracted core unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The kit's LU.b passes an N+ area that only touches the ties grown by 20 um, so a W output nmos
       10.7 um long with its near end 12 um from the only tie passes with its far end 22.7 um away, and a
       planted "tie left out" fault could pass the same way.
     - blocks the specification's own rule script
     - The own check ``layout/latchup.py`` (R6), a 'tool:' row in ``signoff/pending``, and a layout
       fault that LVS must catch (the replica's follower output strapped to the main half's gate
       track). The drawn core's worst N+ point lies 12.35 um from a tie.
     - ``make latchup`` in CI; ``tests/test_latchup.py``; the fault ``nn_strap_to_main`` in
       ``signoff/tia_core.toml``
   * - L2
     - The X output pmos split into two wells at the ends of an ABBA row puts about 29 fF of well on in
       and 19 fF on xr, and at 0.026 points of overshoot per fF at fast_hot that leaves about 6 fF for
       X wiring under an 8.5 % margin, with halves that differ.
     - risks overshoot_5k
     - The pmos followers and X outputs of both halves form cross-coupled quads of wells of one shape,
       with xp1 at 4 fingers so that it splits evenly. in and xr each carry two wells of 7.52 x 6.24 um
       (28.6 fF at tt), sized from the drawn wells in tia_top. The extracted X wiring is 33.5 and
       32.0 fF.
     - step and loop benches on the extracted core at every corner; ``make wells`` at fast_hot and
       ss_bcs_hot (doc/well_junctions.md)
   * - L3
     - Of 92.5 nA, 38 % of the power is in the pmos mirrors, so 72.8 nA comes from the rest, and 80 nA
       needs a drop of 0.4 to 0.75 V out of the X window.
     - risks headroom if forced
     - The aim was 85 nA. The degenerated pmos mirror (R3) reaches 89.3 nA on the schematic and
       88.8 nA on the extracted core at fast_hot (commit 745e9a4), within the architecture's margin of
       90 nA but not the aim. A lower figure needs a change of the X stage's current or of the mirror
       topology, which would be reviewed as a change of the architecture.
     - noise bench at every corner; ``make contributions`` (doc/noise_contributions.md); headroom row
       at every corner and crossing
   * - L4
     - The layout key moves every bench onto the extracted core, so the op bench's device probes fail,
       and the offset row gets new draws per finger, so a new set of 20 samples could pass 40 mV.
     - risks headroom, offset
     - The headroom row has a configuration of its own on the schematic (R2). The offset bench was run
       on the extracted core as soon as it was drawn, 20.8 mV at slow_cold (``--samples 20``, commit
       e9da90e).
     - ``signoff run`` on ``signoff/tia_headroom.toml`` and ``signoff/tia.toml`` in CI
   * - L5
     - The square-root formula gives the Cc plate a side of 12.5959 um, off the 5 nm grid.
     - blocks DRC
     - Every PCell size is a literal on the grid (R7).
     - DRC of the drawn core in ``signoff run signoff/tia_core.toml``

The review found sound: breaking the loops at the W and feedback-head port pairs, the jumper resistance of
an interleaved resistor array (about -0.7 % on the ratio), and the supply rejection of a 10 fF mismatch of
X between the halves (about 61 dB at 10 MHz).

Review of the model
-------------------

The model and its bench were reviewed by one reviewer who read the specification, the architecture, the
design review, the model, the bench, the tests and the fault, and who ran the model on the characterisation
files of the four CI corners and five crossings (no simulation). Each finding is the reviewer's, with its
figures from those files. The figures of a fix come from refits of the same files, and from the model bench
in the CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model was less damped than the transistors. At fast_hot it peaked 0.62 dB against 0.07 dB,
       gave 12.0 % overshoot at 5 kOhm against 7.3 % and 56 deg of margin against 61.7 deg. The
       parallel R_X C_X missed the follower's inductive output, and the one-pole alpha took a gain of 1.10
       to make up for it, so the two errors cancelled in the bandwidth.
     - risks the records of overshoot and margin
     - The X port is R_X + s L_X in parallel with C_X (L_X about 80 nH), fitted from 20 MHz to 1 GHz.
       alpha stays one-pole and now fits a gain of 1.02. Overshoot at fast_hot 5.9 and 6.8 % against
       6.8 and 7.3 %, peaking 0.05 and 0.09 dB, margin 60.4 deg. The form was chosen on the four CI
       corners. The five crossings were printed beside them while it was chosen, so they are not held out.
     - ``tests/test_model.py``, model bench at every corner, ``make records`` (doc/model_records.md)
   * - M2
     - The fit band that met the row (worst 4.7 %) was chosen on the corners that judge it. Across bands
       the worst error ranged from 4.7 to 9.7 % on those corners and up to 13.7 % on the crossings.
     - risks model_bw
     - After M1 the bandwidth error is -1.2 to -2.7 % at all nine corners. The bands and how they were
       chosen are written in ``model/README.md``.
     - model bench at every corner in CI, ``make model-crossings`` (doc/crossings.md)
   * - M3
     - The noise split into e_n, i_nx and i_nz clamps a negative square at 32 to 70 of 121 frequencies,
       and sets i_nz to zero from 180 kHz to 10 MHz at tt, because the three sources are correlated. The
       density was 34 % high at 1 MHz at fast_hot.
     - risks the noise records, gates nothing
     - Open. The split and its clamping are reported by the bench, the integrated noise is printed beside
       the transistors' and the density record flags every point more than 10 % off.
     - ``signoff/pending`` (model-noise), doc/model_records.md
   * - M4
     - 17 of 24 edits of a factor of 2 or a sign in the loop equations passed every test, among them the
       alpha pole halved, Cc doubled, the 2 kOhm loop with Cc off and the sign of R_W.
     - risks model_bw
     - The synthetic OFCC carries every element, and the transimpedance, loop gain and input noise of
       all three codes are compared within 1 % with a direct solve of the node equations written in the
       test. A trial of 35 such edits, run once outside the project, was caught in full.
     - ``tests/test_model.py``
   * - M5
     - The bench wrote the select and Cc levels but never read them, so the 5 kOhm network's data fitted
       as the 2 kOhm network's without a message.
     - minor
     - Every operating point of the bench is checked for its select and Cc levels and for X, W and fbn
       within 1 mV of each other.
     - ``tests/test_model_bench.py``
   * - M6
     - The planted Cc fault named a model figure only in its note, from no run of the model.
     - minor
     - The note gives the model bench's figures on the faulted copy.
     - the fault ``cc_twice_area`` in ``signoff run``
   * - M7
     - R_X is 840 to 860 Ohm at slow_hot, over the architecture's budget of 700 Ohm.
     - risks stability
     - None needed for the rows: the budget protects the damping at fast_hot, where R_X is 686 Ohm, and
       slow_hot keeps 68.0 deg of margin. Kept as a budget miss.
     - loop bench at every corner

The review found sound: a closed loop built from the measured responses alone, which is within -0.9 to
-3.9 % of the transistors' bandwidth at all nine corners, the operating points and current signs of the
bench, the rewrite of tia_top and the bench's failures on a missing vector, a wrong plot count or a lost net
name.

Review of the cancellation loop
-------------------------------

The plan of the second version, the section on average photocurrent cancellation and signal strength in
the architecture, was reviewed by one reviewer who read the specification and the whole plan with the first
version's measured figures, and worked cases by hand from the kit's model files. No simulation was run.
The failing cases are the reviewer's hand calculations. The figures of a fix come from the clean-clone CI
run of commit fda6b82, with tia_core extracted and the dcc block, the sink pair and bias on the schematic,
unless the row names another run. ``make dcc-budgets`` on commit 92bef0c gives the budgets
(doc/dcc_budgets.md).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The loop nulls ``outp - outn`` to the OTA's offset, so the sink carries
       I_avg + (V_os,amp - V_os,OTA) / R_F. At 5 kOhm and 20 uA the seed with 19.4 mV of amplifier offset
       adds 3.9 uA (19 %), and at 2 kOhm the OTA's own offset adds 4.4 uA (22 %).
     - breaks rssi_err as first written
     - The row reads 10 % of reading above 60 uA and 6 uA below, from 10 to 250 uA at both settings, and
       the plan states the offset term. The copy is one unit of the sink, with the sink's 5.2 kOhm rppd,
       and the units are 2.5 um long so that the copy's higher drain moves rssi by at most 1.5 %. The OTA's
       offset sigma is 1.20 to 1.26 mV (``make dcc-budgets``). rssi_err is met at every corner, worst 9.96 % at fast_hot (sample 6, 2 kOhm), a margin of
       0.04 points: that sample's amplifier offset over 2 kOhm is the floor that D1 names, and it
       is listed below as a risk.
     - rssi_err over 20 seeds at every corner in CI
   * - D2
     - A plain pair whose tail gives 0.5 uS carries about 2 n U_T gm_I of tail current, so vi slews at
       about 7 mV/us and acquisition from 250 to 20 uA takes 180 us.
     - breaks the acquisition budget
     - Each side of the OTA is a follower and a long device (W/L 140 times smaller) sharing a source, so
       the whole bias, 2 uA and 8 uA at 2 kOhm, reaches the output at full input while the long device
       idles at about 14 nA. vi slews at 65.8 mV/us or more at full input at every corner (the step down at
       slow_hot is the least), and power-up at 2 kOhm, which is not at full input, at 37 to 41 mV/us
       (``make dcc-budgets``). dcc_settle is at most 47.9 us (slow_hot, power-up at 2 kOhm).
     - dcc_settle (power-up, a step to 250 uA, a step to 20 uA, both settings) at every corner in CI;
       dcc_slew in ``make dcc-budgets``
   * - D3
     - Below f_hp the input-referred density is v_n f_hp / (R_F f), 46 nA from 1 kHz at 30 kHz and
       fast_hot, which with the first version's 88.8 nA and the sink's budget gives 103 nA.
     - breaks dcc_noise at the budget's ceiling
     - C_I is 10 pF of cap_cmim, and the OTA's gm puts f_hp at 5 kOhm and 20 uA at 6.4 to 8.3 kHz
       (budget 13 kHz). The dcc block adds 11.9 to 15.4 nA at the input and the sink pair 14.6 to 16.6 nA
       (budgets 20 and 25 nA, ``make dcc-budgets``). The 1/f corner of the OTA alone was not measured.
       dcc_noise is at most 91.9 nA (fast_hot).
     - dcc_noise and dcc_hp at every corner in CI; dcc_contributions in ``make dcc-budgets``
   * - D4
     - With both selects low and dcc_en high the loop wraps the open OFCC, and crosses near 1.6 to
       1.9 MHz with 21 to 25 deg of margin.
     - breaks the mode table and dcc_pm
     - A clamp (an OAI gate of dcc_en, sel2k and sel5k, driving an nmos on vi) holds vi at vss unless
       dcc_en and a select are high, and the README's mode table says so. With both selects low and
       dcc_en high the sink carries at most 0.0026 uA (fast_hot), with vi within 1.2 mV of vss (row at most 0.1 uA).
     - dcc_off at every corner in CI; dcc_pm in the selected codes
   * - D5
     - With the OTA's inputs swapped the balanced point still solves every DC equation, so a bench that
       starts from the operating point sees nothing.
     - lets the loop's fault pass unseen
     - dcc_pm keeps the sign of the loop gain, so a positive loop reads as no margin. It holds vi at the
       balance that a DC sweep of the hold finds, because ngspice's operating point left the balance
       (see doc/design_failures.md), and it fails when the held point is more than 5 mV from balance.
       The planted fault ``ota_inputs_swapped`` reads -96.2 to -97.1 deg at the four corners. In a run made while designing, with
       1 uA of OTA bias, the fault also held dcc_settle at 300 us at every event.
     - the planted fault in CI, caught by dcc_pm; ``tests/test_dcc.py`` (a loop of the wrong sign reads
       no margin, a held point off balance fails)

The review found sound: the sink at X with the equal dummy at xr, the copy unit as one unit of the sink,
and the common-mode range that the OTA needs (W from 1.3 to 2.0 V, over which its gm moves by at most
1.6 %, ``make dcc-budgets``).

Repairs before the second version
---------------------------------

The second version began with three repairs to the first one. Their figures
come from the runs that each row names, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Repair
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The straps from each W to the head of its feedback string and the bias routes beyond bias.spice
       carried no estimated wire load.
     - risks bandwidth and overshoot
     - cparasitic from the drawn core's port positions in tia_top: 13 fF on outn (131 um), 12 fF on outp
       (119 um) and 2 fF on each of vbn, vbp, vbnc and vbpc. ``signoff run signoff/tia.toml`` on commit
       856f9b1 against the clean-clone CI run of commit d5ec68d: bandwidth up 0.4 to 0.5 MHz (bw_5k at
       slow_hot 132.9 to 133.4 MHz), overshoot at fast_hot 7.31 to 7.44 % (5 kOhm) and 6.82 to 6.95 %
       (2 kOhm), phase margin at fast_hot 61.7 to 61.5 deg, model_bw 1.84, 1.71, 1.80 and 2.62 %; noise,
       supply rejection, offset and power unchanged in their printed digits. The loop benches take
       tia_top from a copy with the straps opened, which ``bench/open_top.py`` writes.
     - every bench through tia_top; the README gives the moves from the first version to the CI run of
       commit fda6b82
   * - V2
     - The table of this review still called the model of DR5 not built.
     - minor
     - DR5 and Z2 name the model bench and its tests.
     - the model bench (row ``model_bw``) in CI, ``tests/test_model.py``
   * - V3
     - The stretch row thd at slow_hot read -39.4 dBc on the extracted core against -40.2 dBc on the
       schematic, with no cause on record.
     - stretch row, gates nothing
     - Single-bench runs of thd at slow_hot on the extracted core, one per suspect, on copies of commit
       d5ec68d: at the 100 uA peak W falls to 0.855 V and the gate of the W output pmos to 88 mV, so the
       W buffer's nmos sink xsbn leaves saturation (98 to 50 uA) and makes a second harmonic that the
       loop only partly removes (-49.4 dBc with an ideal sink in its place). The extracted wiring costs
       1.2 dB of loop gain at the harmonics, and the Z cascode xnco in triode at the bottom of Z about
       1.7 dB. Raising vref (rvu 37 to 35 um) gives -40.24 dBc but cuts the headroom row from 117.8 to 104.8 mV
       (limit 100 mV) and bw_5k at slow_hot to 132.5 MHz, so it was not taken, and the cause stands in the
       reason of thd-stretch in ``signoff/pending``.
     - thd at every corner in CI; ``signoff/pending`` (thd-stretch)

Review of the second version drawn
----------------------------------

The plan for drawing the sink pair, the dcc block and the bias block, with CI brought back within its time
budget, was reviewed by one reviewer who read the specification, the whole plan and the built second
version, and worked cases by hand. No simulation was run. Its findings P1 to P5 are below with the repairs
E1 to E4 that came with them, and F1, a fault found later at a crossing. P2 concerns the third gain code
and is listed in ``signoff/pending`` (third-code). The figures of a fix come from the runs that the row names: the clean-clone CI run of commit
c633b13 ("the CI run" below), ``make proofs`` on the same commit, or single-bench runs made while designing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - rssi_err was met with 0.04 points to spare at fast_hot (9.96 %, sample 6, 2 kOhm, 60 uA, CI run of
       commit 85ddd14). The copy unit sat in the dcc block, and its drain up to 1.1 V above X moved rssi
       by up to 1.5 %.
     - thin margin on a row of the second version
     - The copy unit is the centre unit of the sink row, in the same rppd array, and a cascode in the dcc
       block holds its drain within 0.3 V of X. The cascode's gate sits a pmos V_SG above vref, as X does
       in the core less an nmos V_GS, and the rssi mirror is 96 um wide so that the cascode keeps 141 mV
       of margin at 250 uA, slow_cold and 3.0 V. The copy's systematic error at 60 uA fell from +1.25 %
       (fast_hot) to between -0.35 and +0.02 % over the corners. The worst of 20 samples did not reach
       one point of margin: the amplifier's own offset over R_F, a current of the core's Z-mirror
       mismatch, takes 8.4 % of the 60 uA floor at fast_hot by itself (sample 15, 5.0 uA of 9.86 mV
       over 1.965 kOhm, a split of the error by a deck of its own on commit 25f0575), the copy's own
       mismatch about 2 %, and every change of the netlist redraws the samples. In the CI run rssi_err
       reads 11.47, 10.78, 10.37 and 11.96 % at tt, slow_cold, slow_hot and fast_hot, and ``signoff/pending`` lists the row.
     - rssi_err over 20 samples at every corner in CI; ``signoff/pending`` (tia:spec:rssi_err)
   * - E2
     - The plan did not say whether the dcc block's supply current at 250 uA counts the rssi output
       current, so 54 and 67 uA could not be judged against 50 uA.
     - budget left undecided
     - The budget counts the block without the rssi output current, which flows into the user's load.
       On that basis the block draws 31.8 and 43.7 uA at 250 uA and slow_cold (5 and 2 kOhm, schematic,
       dcc_headroom while the copy's cascode was designed), which meets the budget (``doc/dcc_budgets.md``).
     - dcc_headroom in ``make dcc-budgets``
   * - E3
     - The clean-clone CI run of commit 85ddd14 took 46 min of wall time and 331 min of CPU on the
       machine of the review, past the 30 minutes that CI aims at, with the drawn cells still to come.
     - breaks the CI budget
     - The transients step at the largest step that their figures allow, dcc_eye starts its pattern 50 ns
       after its settled operating point, the supply-rejection benches sweep 9.9 to 10.1 MHz and write
       one operating point per setting, and rssi sweeps in 5 uA steps. ``make proofs`` reruns each at
       the earlier setting at fast_hot; ``doc/ci_time.md`` gives the tolerances, the proofs and both
       commits' times, measured on one machine.
     - ``make proofs``; the README's CI times
   * - E4
     - The README mixed the user's front page with the history of moved rows.
     - documentation
     - The README covers the IP, its block diagram, ports, modes, results, how to run it and what CI
       checks. The moves of the locked rows are in ``doc/row_moves.md``.
     - README, ``doc/row_moves.md``
   * - P1
     - The planted input swap patched ``ip/dcc.spice`` alone, so once dcc is drawn every bench simulates
       the unpatched drawing and dcc_pm reads its normal margin.
     - breaks the faults check
     - The patch also trades the two drawn straps from the isolation resistors to the input gates in
       ``layout/dcc.py``, and the fault's build runs that script. The patched cell matches its patched
       schematic in LVS. dcc_pm read -98.96 deg with it at tt on the extracted dcc, in a run made while
       drawing.
     - the fault ota_inputs_swapped in CI, caught by dcc_pm (caught in the CI run)
   * - P3
     - The sink's row judged C(in) - C(xr) in one state, which left the absolute capacitance at in
       unjudged.
     - lets the overshoot budget go unseen
     - ``signoff/sink.toml`` judges the capacitance that the drawn sink pair adds at in, the larger of
       dark and the loop closed at 250 uA, at most 25 fF: 21.3, 21.5, 22.1 and 21.1 fF at tt, slow_cold, slow_hot and fast_hot. The magnitude of C(in) - C(xr) over
       both states is printed beside it (at most 1.40 fF, budget 2 fF). The row counts the cell alone;
       tia_top adds 6 fF of route from the sink row to the in track, so X sees about 27 fF of sink pair
       and route, over the plan's budget of 25 fF with wiring, which no row judges. A planted slip (the
       x route doubled as a 1 um bus over the substrate tie) reads 38.5 to 39.5 fF and is caught by the
       row.
     - the sink_cap row and the fault x_bus_over_tie in CI
   * - P4
     - The rule forbade any move of a figure when a time step changed, and the PRBS7 decks, which already
       stepped at 50 ps, could not gain from the lever.
     - leaves the CI budget unreachable
     - Each figure has a tolerance set against its margin (``doc/ci_time.md``). The PRBS7 decks step at
       100 ps, and dcc_eye starts its pattern 50 ns after the settled operating point. The function
       bench keeps its 400 ns lead, because the larger vbpc decoupling settles up to 418 ns after the
       supply ramp starts.
     - ``make proofs``
   * - P5
     - The bias block's row on a DC current could not fail for any layout that LVS passes.
     - makes the drawn block's check meaningless
     - ``signoff/bias.toml`` judges the 10 MHz ripple on vdd that reaches vdd - vbp and vdd - vbpc,
       at most -30 dB: -32.5, -32.0, -32.7 and -32.4 dB. The schematic missed it (-27.3 to -29.0 dB), so vbpc's decoupling is
       1.35 pF. A planted slip that runs the vbpc route 90 um beside vss reads -29.09 to -29.94 dB and is
       caught by the row.
     - the bias_ripple row and the fault vbpc_along_vss in CI
   * - F1
     - With sink and dcc loads, the extracted 5 kOhm step at ss_bcs_hot with inner well junctions
       overshot 10.41 % (commit 3f7aec6).
     - misses overshoot_5k
     - R_zf 2.4 kOhm, zero near 390 MHz: 7.65 % extracted (commit d2b4414).
     - row ``overshoot_5k_wells`` (``make wells``)
