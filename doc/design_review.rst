Design review
=============

The plan was reviewed before design by reviewers who had no part in it and worked only from the
requirements and the plan. A second review of the plan followed. Both worked by reading and by hand
calculation, so their figures are derived, not simulated. Each finding below gives the failing case,
its severity, the fix and the test or run that covers it. Where nothing covers a finding yet, the
table says so, and the open item is on the pending list of the sign-off configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A cell range of 130 to 460 ps at tt misses 600 MHz at ss_hot (band 0 at 215 ps) and 400 MHz at
       ff_cold (band 7 at 299 ps).
     - high
     - Cell sized for about 115 to 530 ps at tt, about 80 ps of fine range, band step at most 0.6 of
       the fine range.
     - The tuning bench (range_low, range_high, band_overlap) at three corners, and the crossings
       outside CI, where f_high falls to 583 MHz at ss_cold (listed as pending).
   * - R2
     - A clock above every band locks at 2T after arm, with lock raised and no flag.
     - high
     - lksamp samples ref at mid's rising edge while the presets are closed; a low sample raises
       out-of-band high and the PFDs are never armed.
     - The range sampler is built in lksamp and run on its block bench. The logic bench's
       above_every_band case, and the planted fault rng_polarity.
   * - R3
     - fn spread from 5.3 to 18.5 MHz over corners, and varactor load on vc left out of C1 and C2.
     - high
     - Pump current from a replica of the delay inverter, so Ip·K stays nearly flat. C1 and C2 are node
       totals in a 2:1 ratio.
     - The replica leg is built in bias. The model bench's q and fn_mhz rows at three corners, with
       the fitted node totals printed beside them.
   * - R4
     - A band step of 0.9 V against a 0.7 V window left the search below range.
     - high
     - Band step at most 0.6 of the fine range, window 0.5 to 1.3 V, and the search keeps the band
       nearer the centre after an overshoot.
     - The tuning bench prints the worst band step in volts beside the window. The model bench's
       reset_to_lock at 400, 500 and 600 MHz with the controller in the loop.
   * - R5
     - 60 ps of split between the halves put vc2 near 0.27 V at ff_cold.
     - high
     - Split budgeted at 36 ps (receiver duty error 0.5%, tapmatch mismatch 8 ps); lock needs both
       control voltages inside 0.4 to 1.4 V.
     - The loop bench's locked figure checks vc1 and vc2 separately at every corner.
   * - R6
     - A dynamic PFD compared a 40 ps edge with a 250 ps edge, about 49 ps of static error at ss_hot.
     - medium
     - Equal restoring inverter pairs on ref, mid and out before every detector (tapmatch).
     - The static_phase_error row of the loop bench at three corners.
   * - R7
     - A stopped clock stopped clk_div too, so lock stayed high.
     - medium
     - clkmon, a missing-edge detector reset by every ref edge, disarms the PFDs and resets the
       controller within 50 ns.
     - clkmon's block bench (400 MHz, stopped high, stopped low), and the logic bench's clock_stop case.
   * - R8
     - 250 transistor cycles could take 13 to 44 minutes a corner.
     - high
     - Start from a 200 ps error and run 150 cycles; time ten cycles at ss_hot; split run above
       30 minutes.
     - The loop bench's run time, recorded in the design notes: 150 transistor cycles took 10 to 20
       minutes of CPU a corner, so no corner needs the split run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At tt and 533 MHz the search stops in band 1 at 1.29 V. A rise of the supply to 1.89 V then
       pushes the lock point past the range and lock drops.
     - high
     - The search steps until the mean lies within half a band step of the window centre, and the
       fine range absorbs supply and temperature drift after lock.
     - The logic bench's supply_and_cooling case (tt to tt_cold, 533 MHz, vddl 1.8 to 1.89 V) and
       wincmp's centring comparison (mcen) at three corners.
   * - T2
     - At ss_hot and 600 MHz band 0 leaves the mean just past the short-delay edge with a comparator
       offset, and the search neither ends nor steps.
     - high
     - In band 0 a mean past the short-delay edge ends the search; out-of-band high is raised when a
       control voltage then lies outside its range.
     - The logic bench's offset cases (ss_hot, 600 MHz, ±50 mV on the mean comparators) and the clock
       just above band 0.
   * - T3
     - Only one delay cell drawn; abutted cells could short vc1 to vc2 at the midpoint unseen.
     - high
     - The layout script draws the whole eight-cell line, with the vc rail broken at the middle and the
       midpoint tap brought out, and DRC, LVS and extraction run on the line.
     - LVS of the drawn line in signoff/vcdl.toml, and the planted fault vc_rail_joined, which bridges
       the rail at the midpoint and which LVS catches.
   * - T4
     - The lock rule needs vc1 and vc2 separately, but the only comparator judged their mean.
     - medium
     - wincmp gains clocked comparisons of vc1 and vc2 against 0.4 and 1.4 V (v1hi, v1lo, v2hi, v2lo)
       for the lock and loss counters.
     - Built in wincmp and run on its block bench, with vc1 and vc2 apart. The logic bench's
       mean_past_window and node_out_of_range cases.
   * - T5
     - Band override at ss_hot and 500 MHz locks loop one at 3T with lock raised.
     - high
     - With override set the controller still starts and locks in band 0 and steps one band at a time
       towards the override value.
     - The logic bench's override_6 case (ss_hot, 500 MHz).
   * - T6
     - Settling measured against 10% of the starting error reads 150 cycles for both runs when the
       static error exceeds it, so the agreement row passes whatever the model does.
     - medium
     - Settling is measured to 10% of each run's own step about its own final value, and the figure
       fails when a run has not settled before its end.
     - The settling measurement and its tests, and the loop bench's settling_error_pct, which compares
       the model and the transistor loop from the same start at three corners.

Review of the first closed loop
-------------------------------

The first closed loop was reviewed after it landed, from the cells, the netlists, the benches, the
notes and a repeated sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The delay cell is loaded by NMOS varactors, where the requirement names PMOS varactors.
     - high
     - PMOS varactors in accumulation (gate on vc, n-well on the node, source and drain on vss), with
       each well's junction carried as an estimated load beside the wire loads, and f_high at ss_hot
       held at 660 MHz or more on the schematic.
     - The tuning, duty and loop rows at three corners with the new cell.
   * - L2
     - The start-up closes the presets, so vc1 and vc2 start at vss, but the loop bench started near
       the lock point. At ff_cold a run from 0 V climbed too slowly to lock.
     - high
     - The pump delivers its charge from vss upward, the model's tables reach 0 V, and the loop bench
       starts with the presets closed in the band that the search ends in, opens them and arms.
     - The loop bench at three corners (lock_every_corner), and the pump's sweep from 0 V.
   * - L3
     - Pairing each reference edge with the nearest feedback edge lets a line settled at 2T or 3T read
       as locked. The loop bench also stopped at 400 and 600 MHz when the last flag reading fell past
       the end of the run.
     - high
     - locked also needs a line delay of one period, with feedback edges paired to reference edges by
       count from the start of the run. A reference edge whose flag reading falls past the end is
       dropped.
     - Tests of the measurement with feedback traces two and three periods late (locked = 0).
   * - L4
     - The pump's charge is 30 to 53% off for ten cycles after a control-voltage move.
     - medium
     - A matching loop that settles without ringing and a dummy that returns the lone-pulse charge.
     - The pump bench's move runs at three corners, and the model_agreement row.
   * - L5
     - The phase model's folder holds the bench helpers.
     - low
     - The bench helpers moved to sim/, and model/ holds the phase model and its fits.
     - Reading the tree.
   * - L6
     - A detector armed with a small phase error lost its first reference edge at tt and ss_hot.
     - medium
     - The race case of the pfd bench runs down to zero lag with either edge first, and the arm logic
       gives the first pulse the steady width at every lag.
     - The pfd bench's race case at three corners.

Review of the remaining plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The loop is fitted on the schematic line, which the layout then slows.
     - high
     - The cell's loads are estimated from a floor plan, f_high at ss_hot is held at 660 MHz or more
       on the schematic, and every committed fit records the netlists it came from.
     - The logic bench's stale-fit check, with the fits now made from the extracted line (which also
       hash layout/), and the loop, model and tuning rows run on the extracted line. Extraction took
       f_high at ss_hot to 617 MHz and put the 600 MHz lock point at the window's edge, so the cell
       was redrawn (the note on the extracted delay line).
   * - P2
     - A transistor run of the whole start-up needs the model and the controller first, and 350 to
       650 cycles from reset take 50 to 90 minutes a corner.
     - high
     - The climb from the preset is shown by a loop run that starts with the presets closed in the
       band that the search ends in. The whole cold start on transistors runs outside CI, first
       with the controller's outputs taken from the model's trace, now with the controller itself
       in the deck (S5).
     - The loop bench at three corners, and the cold starts on the extracted line (the note on the
       cold start).
   * - P3
     - No comparator can see the window's centre, which the search must find.
     - high
     - wincmp compares the mean of vc1 and vc2 with a centring threshold about half a band step above
       the centre (mcen).
     - The wincmp bench at three corners, and the logic bench's drift case at 533 MHz.
   * - P4
     - The crossings ran after the line was drawn.
     - medium
     - The crossings run with the corners, before the line is drawn.
     - The crossings' table in the design notes.
   * - P5
     - A well diode in the schematic would fail LVS.
     - medium
     - The well junction is an estimated capacitor beside the wire loads until the line is drawn.
     - LVS of the drawn line, which passes. Magic gives the well an area term only, so the sidewall
       junction is added to the extracted netlist by layout/junction.py.

Review of the signed-off design
-------------------------------

The design was reviewed after every row had been met at tt, ss_hot and ff_cold: the netlists, the
loop and model benches, the crossing run, the cold start and the lock waveform at tt. The figures in
the last column come from the runs named there, on the lvt line, the pump with its fixed sink and the
detector and comparator of the crossing repairs unless a run says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss_cold band 0 of the extracted line gave 223.0 ps a cell at vc 0.4 V against the 208.3 ps
       that 600 MHz needs, so f_high was 560.5 MHz.
     - high
     - nfet_01v8_lvt in the delay inverters at 2.1 um, shorter varactors, minimum bank switches, the
       line redrawn. The line's power at the tt lock point fell from 2.33 to 2.27 mW.
     - range_high_ss_cold, band_overlap_ss_cold, range_low_ff_hot and band_overlap_ff_hot of the
       tuning bench, and line_range_high_ss_cold of the drawn line, judged with ``at`` in CI. f_high
       is 626.7 MHz at ss_cold, short of the 630 MHz margin after seven recorded attempts (pending).
   * - S2
     - tapmatch +11.5 ps at ff_rchigh and -9.3 ps at ff_hot; the detector's first dn pulse after arm
       261 ps against 167 ps at ss_cold; 4 of 17 held cases of wincmp wrong at ss_cold; a second
       operating point of the pump's DC sweep at ss_rclow.
     - medium
     - tapmatch's midpoint inverter loaded by a MOS gate with a trim gate; eight-inverter clock
       delays in the detector; mhi cleared by the node flags and lvt mean inputs in wincmp; the
       pump's tie resistors in high_po, whose model has no negative-resistance state.
     - Rows pfd_arm_race, pfd_arm_race_first_pulse and wincmp_held_cases at three corners and at
       ss_cold in CI. The crossing table, rerun whole on the final cells. tapmatch at ff_hot stays at
       -9.6 ps (pending); ff_rchigh gives +6.8 ps.
   * - S3
     - The start-up and the drop of wide were run on transistors at tt alone.
     - high
     - The cold start runs at tt, ss_hot and ff_cold, closed on the controller.
     - The cold-start runs at three corners (the note on the cold start).
   * - S4
     - Model agreement at 19.2% of the 20% row at ff_cold, and a vc2 offset of about 70 mV at tt.
     - medium
     - The model's fitted lag is replaced by the pump's dummy node as a second-order follower with
       the switch nodes' charge share, measured at each corner, and a release shortfall after the
       presets open. Part of the vc2 offset was a sampling artefact (vc2 at refr's edge reads 13 mV
       above its cycle mean).
     - model_agreement of the loop bench: 14.8, 1.2 and 18.6% at tt, ss_hot and ff_cold. The 10%
       target is missed at tt and ff_cold (pending).
   * - S5
     - bench/coldstart.py held a Python copy of the sequencer and lock counter.
     - medium
     - The copy is removed. The SystemVerilog controller runs in the ngspice deck through d_cosim and
       Icarus, on the transistors' own flags.
     - The cold-start runs at three corners and the bench's tests of the wrapper's pin order.
   * - S6
     - CI took about 60 minutes, and the filter fault reran the whole model bench.
     - medium
     - The filter fault is aimed at the rates bench, which fits only the loop numbers. Line points
       run to a shorter first stop and only the late ones are rerun, and the loop bench's fit skips
       the supply tables.
     - The time of CI's own run, recorded in the README.
   * - S7
     - The transistor loop's small-signal Q was 0.77 to 0.87 against the model's 0.71 to 0.73.
     - high
     - A small-signal bench (20 fC on one node, the unkicked run subtracted) and the dummy follower
       in the model.
     - bench/smallsignal.py (the note on the small-signal rates). On the lvt line and the fixed sink
       at ff_cold the transistors give WN1 7.27e7 and WN2 5.99e7 rad/s, Q 1.10, where the model gives
       WN1 44.6% lower and the model bench Q 0.74. The filter is not resized yet, and tt and ss_hot
       are not rerun on these cells (pending).
   * - S8
     - At ff_cold vc1 stuck at the top rail during the band search, because the matching loop turned
       the sink off with the source.
     - high
     - 48 fixed sink fingers behind cascodes gated by vc, which the matching loop cannot turn off,
       with one in the replica. The pump table of the fit reaches 2.0 V.
     - pump_rail_drop and pump_rail_share of the rail bench at every corner in CI, and the cold start
       at ff_cold.
   * - S9
     - The model's supply-induced jitter at 2 MHz was 1.2 to 1.8 times under the transistors'.
     - medium
     - The dummy follower carries the ripple that reaches the nodes below fn. The floor of the sweep
       below 1 MHz is the pump's charge at zero error changing with vc as vc follows vddl.
     - A transistor point at 2 MHz at tt, 6.18 ps against the model's 5.34 ps (the note on supply
       ripple). ss_hot and ff_cold are not run on transistors (pending).

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The third-order node ratio was 2:1:1 with both sections of the shared node counted in its
       rate, where the paper's eqs. 5 and 6 give 4:2:1 with rates defined per section.
     - high
     - Rates per two-cell section, W1 : Wa : W2 = 1/2 : 1 : 2.
     - Nothing yet. The variant is not built (pending).
   * - B2
     - A pump current cut by four cannot keep fn over 5 MHz with 350 fF of bare node load.
     - high
     - The pump current stays, and the margin at ss_cold comes from the line.
     - The q, fn and supply_jitter rows at three corners with the lvt line.
   * - B3
     - A third pump of today's current breaks the 5 mW row.
     - high
     - The third order is a variant with its own top, and its pumps take unequal currents from legs
       of their own.
     - Nothing yet. The variant is not built (pending).
   * - B4
     - A switch between control nodes is off at mid-rail at ss_cold.
     - high
     - No switch in a control path; the variant is wired.
     - Nothing yet. The variant is not built (pending).
   * - B5
     - pfet_01v8_lvt is neither allowed nor faster at 0.15 um.
     - medium
     - Only nfet_01v8_lvt, with the PMOS kept at 0.15 um.
     - cells/dcell.spice, and the tuning rows at ss_cold and ff_hot.

Review of the margin work
-------------------------

The margin work was reviewed once it had landed: the cold start closed on the controller at three
corners, the lvt line, the pump's fixed sink, the crossing rows and the small-signal and ripple
benches. CI was repeated on a clean clone, and the transistor loop was run outside the project's
benches at three corners: a 20 fC kick on each node after lock, 20 mV at 2 MHz on vddl, and the
rail deck with smaller errors. The figures in the failing cases come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - On the rail deck (loop one's detector and pump, wide setting) with the node started at 1.75 V
       (1.65 V at ss_hot) and the line 80 ps too long, vc stalls near 1.48 V at tt and 1.40 V at
       ss_hot, and at 1.54 V for 50 cycles at ff_cold. The charge that the switch nodes carry from
       the dummy into vc each cycle cancels the down charge of a small error. The cold starts stall
       the same way: at tt vc1 holds at 1.43 to 1.48 V for 95 ns in band 2, the mean reads high and
       the search steps to band 3. The rail rows pass because their 200 ps error overwhelms the
       share.
     - high
     - The pump must bring a node above the window back into it at a known share of Ip·error/C for
       small errors as well as large ones. The first rule, on the down current at the rail, was
       replaced by the rate rule of N5.
     - The rail-rate bench (railrate, row pump_rail_rate) beside pump_rail_drop and pump_rail_share:
       starts at 1.45 V and at the supply plus 0.1 V, the line 20, 40, 80 and 200 ps too long, both
       settings, and the node must reach 1.2 V at no less than 0.4 of Ip·error/C. The cold start
       (make coldstart) at tt, ss_hot and ff_cold, recorded on the committed pump in the note on the
       cold start.
   * - M2
     - In CI's loop runs loop two's detector inputs (midb and outm) end 16.6, 3.3 and 29.7 ps apart
       at tt, ss_hot and ff_cold, against 4.5, 14.1 and 1.2 ps at loop one's. vc1 less vc2 is 0.10,
       -0.05 and 0.30 V, and the ff_cold split was not on the pending list. At ff_cold vc2 sits at
       0.69 V, where the fixed sink's cascode turns on and the half's gain is low, so K2/K1 falls and
       Q rises (M3).
     - high
     - Each part of the split is measured at every corner (pump two's match at vc2, pfd2's inputs
       through the inverter and the gate, ref's duty at mid, the loads of the halves) and its cause
       removed. Both static errors, the split and the lock points become rows, with the budgets of
       N2.
     - New rows of the loop bench at every corner: loop one's static error at most 10 ps, loop two's
       at most 5 ps, the split of the halves at most 36 ps, and each node's lock point at least 0.1 V
       inside 0.4 to 1.4 V.
   * - M3
     - 20 fC kicks on the locked transistor loop, with the unkicked run subtracted, give Q of 0.756,
       0.862 and 1.146 and fn of 6.8, 6.1 and 11.1 MHz at tt, ss_hot and ff_cold. The model's rows
       give Q of 0.70 to 0.74 and fn of 8.5 to 9.3 MHz. No response is one exponential: a third of
       the step goes within 6 ns, a plateau of about 20 ns follows, and vc1 undershoots by 16% at
       ff_cold. The fitted dummy follower rings at 1.0 to 1.7e8 rad/s with damping of 0.09 to 0.22,
       inside the loop's band.
     - high
     - The pump is mended before the filter (N1): each pump's small-signal charge gain is held at its
       own lock point, the dummy's coupling into vc is budgeted (N3), and the charge a cycle no
       longer moves with vc inside the window (M5). The loop's rates are then measured on transistors,
       and the model is held within 20% of them. The specification's Q and fn rows stay
       on the model.
     - The pump bench (pumpbudget): small-signal charge gain within 10% of Ip and the two pumps within 5%
       of each other, dummy within 10 mV of vc, DC and lone-pulse match within 5%. The rates bench:
       coupling share·Fref/C under 0.1 of WN, follower damping at least 0.5. The kick bench
       (bench/smallsignal.py, bench kick) at tt, ss_hot and ff_cold in CI: rows kick_q (0.6 to
       0.85) and kick_fn (5 to 20 MHz) on the transistor loop, and kick_model_rates (the model's WN1
       and WN2 within 20%).
   * - M4
     - With 20 mV peak-to-peak at 2 MHz on vddl for 420 reference cycles, the 2 MHz part of the pfd1
       error is 8.35, 6.56 and 6.08 ps at tt, ss_hot and ff_cold, and its whole peak-to-peak 10.84,
       9.60 and 7.20 ps, over the 10 ps row at tt. The model gives 7.31, 4.60 and 5.65 ps. It leaves
       out the clk_div-rate disturbance (2.7 ps peak-to-peak at tt without ripple) and the slower
       rates of the transistors (M3).
     - high
     - The transistor figure is taken as the row defines it, over whole ripple periods with the quiet
       run subtracted (N4). The loop's rates and the clk_div-rate disturbance are set so that it holds
       the 10 ps row with margin, and the model is held within 20% of it.
     - The residual and undershoot rows of the kick bench (kick_residual, kick_undershoot) in CI.
       make ripple-check at 2 MHz ran at ss_hot and ff_cold on the committed cells (9.11 and 8.36 ps,
       one rippled run each over one period, no quiet run), and at tt only on cells before the lvt
       line (signoff/pending, supply-ripple-2mhz).
   * - M5
     - With the fixed sink, loop one's static error at ss_hot rose from 5.2 to 14.0 ps, and the
       pump's lone-pulse mismatch at vc 1.4 V from 3.1 to 13.6%. The fixed fingers' cascodes are gated
       by vc and turn on near 0.6 V, inside the window, so the untrimmed share of the sink moves with
       vc in lock.
     - medium
     - Whatever holds the down current near the rail is idle inside the window or trimmed with the
       rest of the sink. The pump's DC and lone-pulse match is held within 5% over vc 0.4 to 1.4 V.
     - The match rows of the pump bench, and the loop bench's row on loop one's static error. A knee
       reference in place of the fixed sink brought the lone-pulse mismatch at ss_hot to 5.5%, and
       was set aside because the model's settling moved past its row (the note on the pump budgets).
   * - M6
     - At ff_cold the cold start settles vc1 at 0.96 V on transistors and at 0.85 V in the model. At
       tt the two put vc2 61 to 69 mV apart, and the search ends in band 3 on transistors and in
       band 2 in the model. At the ss_cold crossing the transistor loop locks with a slow tail: the
       pfd1 error still drifts by about 10 ps over the last 48 of 150 cycles, and its peak-to-peak over
       the last 32 (9.3 to 9.5 ps) nearly fills the 10 ps lock criterion.
     - medium
     - The model's line tables describe the line as it runs in the loop (the node's in-cycle kick,
       the loads of tapmatch and the detectors), so that its lock point is within 30 mV of the
       transistors' on each node and its search ends in the same band. The slow tail at ss_cold is
       traced to its pole, the pump's release and dummy memory first, and removed with the pump's
       repair.
     - Partly covered. The cold starts at tt, ss_hot and ff_cold, recorded on the committed pump in
       the note on the cold start. The kick bench's row kick_model_lock compares the model's lock
       point on each node with the transistors' cycle mean at tt, ss_hot and ff_cold. The loop at
       the ss_cold crossing was rerun on the committed pump and the kick bench run there, outside
       CI (the note on the pump budgets); the tail is the loop's own pair, which the filter is not
       yet set against (signoff/pending).
   * - M7
     - The datasheet's supply-ripple sweep and its 2 MHz table (3.45 ps at tt) come from fits older
       than the lvt line and the fixed sink, where the row gives 7.31 ps. This table named two series
       S, the second review of the plan and the review of the signed-off design.
     - low
     - The sweep is redrawn from the fits of the final commit. The second review of the plan takes
       the letter T, and the review of the signed-off design keeps S, the letter that the other
       documents cite.
     - The letters of this table. The datasheet's ripple sweep is not redrawn yet.

Review of the plan for the loop on transistors
----------------------------------------------

The plan for the loop on transistors was written from M1 to M7 and read by a reviewer who had no
part in it, with the figures of the margin work beside it. No simulation was run, so the figures
below are derived.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - WN1/WN2 on transistors is 0.572, 0.744 and 1.314 at tt, ss_hot and ff_cold, a spread of 2.3
       where Q of 0.6 to 0.85 allows 2.0. C1, C2 and the ratio of the pump currents move every corner
       alike: bringing ff_cold to 0.85 leaves tt at 0.58 and ss_hot's fn under 5 MHz, and raising Ip2
       by 1.68 takes tt to about 5.09 mW.
     - high
     - No filter change can fix the spread, which comes from the pump and the split. Each pump's
       small-signal charge gain at its own lock point is budgeted, and the split with it (N2), and
       both are met before the filter is touched. Supply jitter and fn come before Q when the
       filter is retuned.
     - The charge-gain rows of the pump bench (M3), and the kick bench's kick_q and kick_fn rows at
       tt, ss_hot and ff_cold in CI.
   * - N2
     - D2 − D1 = 2(T_high − T/2) + 2(t_inv − t_tg) + 2ε2 − ε1, so 10 ps of static error at each
       detector adds 30 ps to the 36 ps budget, 0.19 to 0.31 V at lock-point gains of 215 to
       353 ps/V a half. The 29.7 ps at pfd2 at ff_cold accounts for most of the 0.30 V split there.
     - medium
     - pfd2's static error is held to half of pfd1's because it counts twice. The split stays within
       36 ps, and each lock point is kept 0.1 V inside the range, which is the tighter rule at
       ff_cold.
     - The loop bench's rows of M2.
   * - N3
     - A follower at five times WN2 with under 10% overshoot needs 13 to 28 times today's decay rate,
       about 0.6 to 1.0 mS of output gm on the 1.3 pF dummy capacitor. That is 25 to 85 µA more a
       pump (0.09 to 0.31 mW for two) against 0.18 mW of headroom at tt. A smaller dummy capacitor
       lets the lone pulses of the climb swing the dummy by 0.1 to 0.27 V.
     - high
     - The coupling is budgeted in place of the speed. Less capacitance on the switch nodes ps and ns
       brings share·Fref/C from about 0.4 of each node's WN to under 0.1, and a follower at about
       twice WN2 with damping of at least 0.5 then fits in today's current, in both settings.
     - The coupling and damping rows of the rates bench, and the dummy row of the pump bench (M3).
   * - N4
     - One exponential fitted over 120 ns to a response with a fast drop, a 20 ns plateau and an
       undershoot gives a rate that depends on the window, and can pass a ringing loop or fail a good
       one. The ripple's whole peak-to-peak at tt (10.84 ps) holds 2.5 ps that the ripple did not
       cause, and 420 cycles hold only 1.3 ripple periods. Two whole periods with a quiet run beside
       them take several thousand seconds of CPU a corner.
     - high
     - Each rate is the step over the area under the kicked response less the quiet one. The
       measurement fails when one pole leaves a residual over 10% of the step or the undershoot
       passes 10% of it. The ripple figure is the peak-to-peak over two whole periods after one of
       settling, less the quiet run, whose own peak-to-peak is reported as a figure apart. Because
       of its length the ripple run is a recorded make target, outside CI.
     - The kick bench measures each rate as the step over the area and prints the residual of one
       pole and the undershoot as rows (kick_residual, kick_undershoot), with tests of the
       measurement in tests/test_smallsignal.py. make ripple-check at 2 MHz ran at ss_hot and ff_cold
       without a quiet run and over one ripple period, not two (signoff/pending).
   * - N5
     - A rule of half the nominal down current from 1.4 V to the rail fails today's pump (0.47 to 0.49
       of nominal in the wide setting), whose cold starts lock, and passes the stall of M1, where the
       trimmed sink is near nominal. A rule to enter the window is met by the stall at 1.40 V at
       ss_hot. A dummy cannot track above the supply, and one held to 0.1 V conflicts with the
       buffer's floor of 0.11 to 0.15 V. Removing the vc-gated fixed sink brings back S8, and moving
       its turn-on above the window leaves a gap at 1.4 to 1.5 V.
     - high
     - The rate rule alone, in both settings: from any start between 1.45 V and the supply plus the
       line's kick, with the line 20 to 200 ps too long, the node reaches 1.2 V at no less than 0.4
       of Ip·error/C. The dummy rule is one-sided near the rails. A floor on the trimmed sink's gate,
       set from a half-current reference, is one design that stays idle inside the window.
     - The rail-rate bench of M1, and the cold starts at tt, ss_hot and ff_cold.

Review of the pump work
-----------------------

The pump work was reviewed once it had landed: every pump budget as a row at three corners, the
kick bench in CI and the cold start at three corners. CI was repeated on a clean clone, the kick
bench's ff_cold deck was rerun outside the project with the largest step, reltol and chgtol changed,
and the project's 2 MHz ripple target was run at tt. The figures in the failing cases come from
those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A second round of the pump (a knee reference in place of the fixed sink) beat the committed
       pump on loop two's error (9.6, 3.9 and 5.5 ps against 6.8, 15.1 and 22.1 ps), the lone-pulse
       match at ss_hot (5.45% against 15.06%) and the follower's damping, and was set aside because
       the model's settling from the presets moved to 33.7% off the transistors at ss_hot.
     - high
     - A better circuit and a model that follows it land in the same change. The model's climb
       follows the state of the pump, not the time since the release.
     - The second round is the committed pump, with the model's climb fitted on a climb that
       follows the model's own and a shortfall that builds up, holds and ends (the note on the climb
       from the presets): the settling row at three corners in CI, 4.2, 14.6 and 1.2%, and the pump
       rows beside it. The climb still follows the time since the release; three forms tied to the
       pump's state are recorded there and were not kept.
   * - V2
     - The kick bench's Q and fn at ff_cold moved by a factor of two with ngspice's largest step
       (Q 1.163, 0.626 and 0.783 at 20, 10 and 5 ps). ngspice's default chgtol of 10 fC is far above
       a pump's charge a cycle near lock, and the loop, kick, cold-start and ripple decks and the
       model's fit decks used it.
     - high
     - Every deck whose figure rests on charges of a few fC takes chgtol 0.1 fC from one place
       (sim/spice.py), and a test fails a deck without it. Each long-transient figure is rerun once
       per corner with the largest step halved and with reltol 1e-4. The kick decks go on from every
       node of a settled run (make locks) and run at a 5 ps largest step, checked against 2.5 ps,
       since at 10 ps halving the step still moved WN2 by 13% at tt. The fits are rebuilt on the
       same options.
     - tests/test_charge_options.py; the convergence note (doc/notes/convergence.md) with the
       loop and kick benches at three corners; the kick rows in CI.
   * - V3
     - The switch nodes move. The coupling row misses by 6.6 to 9.2 times, the follower that chases
       vc rings, and every faster buffer tried oscillated with the matching loop in the wide setting
       at ff_cold. The same share sets loop two's error, the fast part of every kick and the model's
       release and follower terms.
     - high
     - Switches that stay saturated when on, so that the switch nodes stand still and the off
       branch needs no follower (the plan's section "The pump with still switch nodes").
     - Not covered. The pump with still switch nodes is not built, since its sizing note puts the
       loop at about 4.99 mW at tt (W1); the coupling, residual, loop-two and switch-node rows at
       three corners stay on the pending list with the second round's figures.
   * - V4
     - The gain rows miss only in the wide setting at vc 1.3 V (charge gain 0.84 of Ip at tt, 0.78
       at ss_hot), where twice the current flows through the same fingers.
     - medium
     - The wide setting switches in more fingers at the same current density.
     - Not covered. The wide setting still doubles the current in the same fingers; the gain,
       headroom and zero-error-charge rows in both settings at three corners stay on the pending
       list.
   * - V5
     - The committed tt fit put pump two's dummy on 650 fF and damping 0.99, where the loop bench's
       own fit found 41.6 fF and 0.35. The fit started from one point and checked no misfit, and the
       project's hand runs read no ngspice start-up file, while signoff's benches run with hsa
       behaviour, so a hand run and CI fitted different minima.
     - high
     - The follower is fitted from fifteen starts, and a fit on a bound or with an rms miss over half
       of the step fails. Hand runs read the same start-up lines as signoff's benches
       (sim/ngspice/.spiceinit). The fits are rebuilt with make fits.
     - tests/test_model.py (a response with two minima, a fit on a bound, a fit that misses); the
       committed fits against the loop bench's own fits in the convergence note.
   * - V6
     - The README called the transistor Q met at every corner while the ff_cold figure moved by a
       factor of two with the step.
     - low
     - The README and the datasheet give the kick figures with the convergence note's verdict.
     - Reading the README against the pending list.
   * - V7
     - make ripple-2mhz at tt gives 9.02 ps peak to peak of rippled less quiet output offset (9.06 ps
       with chgtol 1e-16), 1 ps under the row, while the model's row gives 6.87 ps.
     - medium
     - Rerun on converged decks at tt, ss_hot and ff_cold; the filter and the clk_div-rate
       disturbance are set so that the transistor figure holds the row with margin, and the model
       within 20% of it.
     - In part. make ripple-2mhz at tt on the shared options: 9.10 ps, the model's 2 MHz part 14.2%
       under (ripple note). ss_hot and ff_cold, at about 7,000 s of CPU a deck, were not finished
       (signoff/pending).
   * - V8
     - Once the follower fit refused a trace that it misses by over half the step (V5), the rates
       bench stopped at ff_cold, where the wide setting's follower on node 1 rings at a damping near
       0.02 and misses by 12.25 mV. Its Q and fn rows went unmeasured there, so the sign-off of the
       change failed and the filter fault, aimed at rates_q, could catch nothing.
     - high
     - The rates bench prints a refused follower and leaves out the three dummy figures, whose rows
       are on the pending list, and goes on to Q and fn; any other failure of a step deck still
       stops it. The model's fit, which runs the lock setting only, still stops on a refusal.
     - tests/test_rates.py (a refused fit prints no dummy figure; another error ends the bench);
       tests/test_model.py (a garbled record is no refusal); the rates bench at ff_cold.
   * - V9
     - Started at the transistors' own lock with the presets open, the closed loop lost one
       reference edge when the detectors armed: the arm latch counts a feedback edge first, and in
       lock the reference edge leads at the detector by a few ps, so dn1 stayed high for 2.1 ns and
       vc1 jumped from 1.19 to 1.55 V at tt. Holding both nodes through the arm, or starting vc2
       short, moved the loop further. The kick and loop decks could not start at the lock.
     - medium
     - None in the product: the sequencer drives pre as the complement of arm, so the detectors arm
       only as the presets open, with the line far short of the period. The decks now go on from
       the whole state of a settled run (sim/lockstate.py): make locks commits every circuit node at
       a clock period at tt, ss_hot and ff_cold, and a deck sets each by .ic with the detectors
       armed and the clock legs at the same phase from t = 0, refused when made on another circuit.
       The kick decks start there, and the loop bench reads its static figures from a 40-cycle lock
       deck started there, whose line holds one edge at the start (sim.measure.line_delays).
     - The note on decks started at the transistors' lock (doc/notes/loop-lock-start.md), where the
       quiet kick run holds its cycle means to 0.3 mV; tests/test_lockstate.py and
       tests/test_measure.py; the kick and loop benches in CI.

Review of the plan for the pump with still switch nodes
--------------------------------------------------------

The plan's section on a pump with still switch nodes was read by one reviewer with the pump cell, its
note and the sizing tables beside it, and no simulation; each figure below is a hand calculation
from the kit's gm/ID tables.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A pfet switch saturated at 0.15 V with 224 uA needs about 143 um and 123 fF of gate, some
       0.36 mW for both pumps swinging 0.9 V, against about 0.15 mW left under the 5 mW row.
     - high
     - The up path is sized from the headroom row first, with reduced swing at both ends, and a
       sizing note closes the power at tt before any deck; if it does not close inside 4.9 mW, the
       second round is built with the model mended (V1).
     - doc/notes/cpump-still-switch-sizing.md with sizing/switch_charge.py (gate charge, off level
       and the switch's source against its drain for six switches at tt): the share row asks an up
       switch of 0.2 to 0.25 um, and two such pumps put the loop at 4.99 to 5.02 mW at tt in band 3,
       so the second round was built; the power row in CI (4.936 mW at tt).
   * - W2
     - ps sits at the on rail plus the switch's Vsg, so a rail step at switch-on is a fixed charge on
       every pulse, about 2 fC in the wide setting.
     - high
     - The droop row, δp·C_ps − δn·C_ns at most 0.3 fC a pulse in both settings, with the rail
       capacitor sized for the wide setting.
     - Not built: the second round has no on-level rails (signoff/pending, still-switch-pump).
   * - W3
     - The off level carries Ip times the error, about 450 fC a cycle for a lone pulse in the wide
       setting, not only the mismatch.
     - high
     - A class AB follower of a fixed reference that returns the wide current within a cycle, and a
       row on the off level, ps and ns in range during the climb and the rail runs.
     - Not built (signoff/pending, still-switch-pump). The second round's dummy buffer is class AB
       and its floor holds it near vss; pump_switch_nodes measures ps and ns at the lock width.
   * - W4
     - At the top of the window the match and the rail rule cannot both hold with a replica at vc.
     - high
     - The replica is referenced to the fixed off level, the on rail follows a replica of source and
       switch, and the headroom row asks the up current within 2% at vc 1.4 V at ss_hot with 1.71 V.
     - In part. The second round's knee reference keeps the sink matched above the window (DC
       mismatch 3.84% at worst); pump_headroom in CI gives 6.2 to 41.1% and pump_rail_rate -0.133 to
       0.011, both on the pending list.
   * - W5
     - Extra switch fingers on the same drivers double their load in the wide setting and could step
       the charge at zero error by several fC when wide drops.
     - medium
     - Each finger group with its own driver, gated at its input, the extra fingers switched at
       their sources; rows on the charge at zero error in both settings and on lock held through
       the drop of wide.
     - pump_zero_error_charge in CI: within 0.81 fC in the lock setting at tt and 6.2 to 6.8 fC in
       the wide setting, on the pending list; the drop of wide in make coldstart at tt and ss_hot on
       this pump (doc/notes/cold-start.md); ff_cold was not rerun (signoff/pending).

Review of the convergence work and of the plan's CPU time
---------------------------------------------------------

The convergence work was reviewed once it had landed: CI on a clean clone with an empty HOME, the
convergence, ripple and lock-start notes, the pending list and each bench's CPU in CI's logs, and the
loop bench's own deck run from the presets at tt in bands 2 and 3. The plan's section on CPU time was
then rewritten and read by one more reviewer (Y1 to Y5).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The sign-off run is bound by CPU and took 80 to 92 minutes on slower machines against CI's
       limit of 120 minutes. The kick bench, the rail-rate bench, the loop bench, the rates bench
       and its fault held most of it.
     - high
     - The budget is kept in CPU. The loop and kick benches are one bench whose lock deck is the
       kicks' quiet run, the dummy steps left the rates bench for a bench of their own, so the
       filter fault reruns only the line, pump and node decks, the model bench's noise kicks run at
       8 ps, and the rail-rate cases run side by side.
     - doc/notes/cpu.md: the same machine's run before and after, written from signoff's logs by
       doc/cpu_table.py (tests/test_cpu_table.py).
   * - X2
     - The convergence check asked every long bench at three corners under two settings and could
       not be run in the time one change allows; the reltol runs were stopped three times.
     - medium
     - Both settings once per corner on the loop bench, which gates the loop and kick rows, as the
       recorded target make convergence, each run's CPU counted before it was started.
     - The loop bench's base, step and reltol runs at three corners in doc/notes/convergence.md
       (28,600 s of CPU). The cold start and the 2 MHz ripple runs were not run under either setting
       (signoff/pending).
   * - X3
     - Time-outs had been raised to three to four and a half times a bench's own run, so growth
       showed as a longer run.
     - low
     - Each bench's minutes are about twice its longest corner on the slowest machine recorded,
       with one comment in signoff/sirdll.toml saying how they were set.
     - signoff/sirdll.toml; the longest corners in doc/notes/cpu.md.
   * - X4
     - The results table printed '-' at every corner for the three dummy rows, which the bench had
       printed at tt and ss_hot, and the block diagram gave five and two filter units where the top
       has four and one.
     - low
     - The table shows every figure that a corner printed (from values.csv, and from the bench's
       own log where signoff leaves the row out) and marks a corner that printed none as not
       measured; the diagram follows top/sirdll.spice.
     - tests/test_results_table.py (a missing corner, a row with no value, a garbled value).
   * - X5
     - Only .ci/run installed the Python packages, so make lock on a fresh machine ran only where the
       machine already held them, and Set-up listed thirteen targets first.
     - medium
     - make setup installs what the project imports; make lock and make test depend on it and .ci/run
       calls it. Set-up opens with make lock and make test.
     - .ci/run on a clean clone with an empty HOME.
   * - X6
     - At tt the loop benches put 500 MHz in band 2, while the model's start-up and the transistors'
       cold start end in band 3, so the power, static-error and kick rows at tt judged a band the
       product does not use.
     - high
     - sim/closedloop.py takes the band from the controller of rtl/ closed around the corner's fit
       from reset (tb/run.py start-band). The loop bench, make locks and the ripple bench use it,
       with the model beside them in the same band; make locks was rerun at tt in band 3. Band 3
       leaves vc2 0.141 V over 0.4 V; a centring tap at 1.15 V is left for the pump with still
       switch nodes, since the transistors' search reads the pump's stall above the window.
     - tests/test_closedloop.py (the band read from the start-up run); the loop bench at tt in CI;
       doc/notes/loop-start-band.md. The model bench's rows still read band 2 at tt
       (signoff/pending).
   * - Y1
     - Measured against a kicked deck's own four cycles before the kick, the kick rates move by up
       to 67%, because the locked loop carries a pattern of 4 to 7 mV at the clk_div rate.
     - high
     - A quiet reference stays: the loop bench's lock deck runs at the kick decks' step and length
       and is both the static figures' deck and the kicks' quiet run.
     - The loop bench in CI; its kick figures at ss_hot and ff_cold equal the kick bench's of CI's
       run of commit fa91b08 to the printed digits.
   * - Y2
     - Side-by-side runs shorten only the tail; a machine 2.6 times slower needs the whole run under
       about 8,300 s of CPU on the faster one to finish in 45 minutes.
     - high
     - Cuts in CPU, largest first (X1); the pump with still switch nodes takes the rail-rate cases
       that run to their bound and the dummy steps away.
     - doc/notes/cpu.md; the ci-time row of signoff/pending.
   * - Y3
     - Finer steps where the 5% rule asks them add CPU: the split at tt moved 1.16 ps with the step
       halved, and the kick rates at ff_cold 6%.
     - medium
     - Finer steps where the check asks them, with their cost in the table.
     - doc/notes/convergence.md; ff_cold's kick rates stay at 5 ps and on signoff/pending, with the
       cost of 2.5 ps in doc/notes/cpu.md.
   * - Y4
     - Stopping the rail-rate cases early would save nothing the pump does not already save, and
       would change the share they print.
     - medium
     - The cases and bounds stay; they run side by side.
     - The rail-rate bench in CI, 16 cases at each of three corners.
   * - Y5
     - reltol 1e-4 moved the kick figures at ss_hot more than halving the step did.
     - medium
     - Both settings are run on the loop bench at each corner.
     - doc/notes/convergence.md: at ff_cold both settings move WN2 by 6.0% and agree with each other,
       so the 5 ps base is the outlier (signoff/pending).

Review of the datasheet against a start from a supply ramp
-----------------------------------------------------------

The datasheet and README were read against the whole top on transistors started from a 20 ns supply
ramp at ss_hot; that deck is not among the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - rst_n released 80 ns after the ramp: the unsettled ladder misleads the search, and lock never
       rises.
     - high
     - The datasheet holds rst_n low 2 us after the supplies are in range.
     - bench/wincmp.py --part powerup (1.61 us at ss_hot).
