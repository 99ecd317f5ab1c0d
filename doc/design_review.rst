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
   * - S1
     - At tt and 533 MHz the search stops in band 1 at 1.29 V. A rise of the supply to 1.89 V then
       pushes the lock point past the range and lock drops.
     - high
     - The search steps until the mean lies within half a band step of the window centre, and the
       fine range absorbs supply and temperature drift after lock.
     - The logic bench's supply_and_cooling case (tt to tt_cold, 533 MHz, vddl 1.8 to 1.89 V) and
       wincmp's centring comparison (mcen) at three corners.
   * - S2
     - At ss_hot and 600 MHz band 0 leaves the mean just past the short-delay edge with a comparator
       offset, and the search neither ends nor steps.
     - high
     - In band 0 a mean past the short-delay edge ends the search; out-of-band high is raised when a
       control voltage then lies outside its range.
     - The logic bench's offset cases (ss_hot, 600 MHz, ±50 mV on the mean comparators) and the clock
       just above band 0.
   * - S3
     - Only one delay cell drawn; abutted cells could short vc1 to vc2 at the midpoint unseen.
     - high
     - The layout script draws the whole eight-cell line, with the vc rail broken at the middle and the
       midpoint tap brought out, and DRC, LVS and extraction run on the line.
     - LVS of the drawn line in signoff/vcdl.toml, and the planted fault vc_rail_joined, which bridges
       the rail at the midpoint and which LVS catches.
   * - S4
     - The lock rule needs vc1 and vc2 separately, but the only comparator judged their mean.
     - medium
     - wincmp gains clocked comparisons of vc1 and vc2 against 0.4 and 1.4 V (v1hi, v1lo, v2hi, v2lo)
       for the lock and loss counters.
     - Built in wincmp and run on its block bench, with vc1 and vc2 apart. The logic bench's
       mean_past_window and node_out_of_range cases.
   * - S5
     - Band override at ss_hot and 500 MHz locks loop one at 3T with lock raised.
     - high
     - With override set the controller still starts and locks in band 0 and steps one band at a time
       towards the override value.
     - The logic bench's override_6 case (ss_hot, 500 MHz).
   * - S6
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
