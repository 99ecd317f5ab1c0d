# Closed loop: run time

The closed-loop deck holds the twelve transistor cells, five kit buffers for the controller's outputs and the forwarded-clock source. ngspice runs it with trap integration and a 10 ps maximum step. A line timed at 5, 10, 20 and 40 ps maximum step moved by 0.4, 2 and 8 ps against the 5 ps run, so 10 ps keeps the edge error well under the 10 ps lock criterion.

The loop bench picks its preset band from the nominal line table of the fit that it makes at its own corner, so it builds no second line table.

| Run | Cycles | Time points | CPU time of the transient |
|---|---|---|---|
| tt, bench/loop.py --cycles 40 | 40 | 8,916 | 191 s |
| ss_hot, bench/loop.py --cycles 10 | 10 | 2,556 | 78 s |

These two runs used the cells as they stood during integration, before the final pfd and wincmp changes. They gave about 4.8 s a cycle at tt and 7.8 s a cycle at ss_hot. The whole 150-cycle runs that followed took less than that suggests:

| Run | Cycles | Time points | CPU time of the transient |
|---|---|---|---|
| tt, signoff sim signoff/sirdll.toml loop --corner tt | 150 | 32,236 | 1,196 s |
| ss_hot, bench/loop.py | 150 | 32,236 | 788 s |
| ff_cold, bench/loop.py | 150 | 32,236 | 619 s |

The tt run shared the machine with eleven other ngspice runs, which explains most of its extra CPU time. Every corner stays well under the 30 minutes above which the split run would serve, so every corner runs the whole transistor loop. These three runs used the triode degeneration of wincmp that is described in its note. The sign-off run of commit 809563e, on the cells as committed and with the three corners side by side, took 1,210 s at tt, 1,246 s at ss_hot and 1,279 s at ff_cold, and the whole sign-off run took 25 minutes on 8 cores.

## Sign-off run with the model and the controller

From the sign-off run of commit b455ef9 (.ci/run on a clean clone, 8 cores, 2026-12-21), wall time of
each command bench as signoff ran them side by side:

| Bench | tt | ss_hot | ff_cold | Where the time goes |
|---|---|---|---|---|
| loop | 791 s | 764 s | 940 s | the model's fit (265, 254 and 335 s of ngspice CPU) and the 150-cycle transient (514, 501 and 592 s) |
| model | 365 s | 361 s | 481 s | the fit (273, 264 and 334 s), the .noise estimate (about 90 s) and the controller's three cocotb runs (a few seconds) |
| tuning | 54 s | 52 s | 61 s | one deck of 8 bands by 11 control voltages |
| logic | 7 s, no corner | | | Icarus with cocotb, 16 cases and the reset test |

The loop bench now starts from the presets and fits the model at its own corner before the transient,
because benches share no results. The spec stage took 940 s and the three planted faults 1,171 s, so the
whole .ci/run took 35 minutes: over the 30 minutes that CI aims at, inside the 45 that it must never pass.
Most of the fault stage is the filter fault, which reruns the model bench at three corners; with the
filters swapped the loop rings (Q about 1.35), and the controller's reset-to-lock runs through the model
take longer to reach lock at ff_cold.

## Bench time by deck

sim.spice records the ngspice CPU of every deck that it runs and appends it to the deck's log, and the model and rates benches print it by deck. We measured the model bench at tt with `signoff sim signoff/sirdll.toml model --corner tt`, once on commit 0d70570 (the code as it stood, with only this record added) and once on commit 664e79f. Other simulations shared the 8 cores at the time (load 6 to 8), and under that load a deck takes up to 1.7 times the CPU of a quiet machine. The kick transient, for example, took 376 s on a quiet machine (Random jitter estimate, Kick count) and 620 to 640 s here.

| Deck | What it runs | 0d70570 | 664e79f |
|---|---|---|---|
| noise/kicks | six lines, 17 charge kicks each | 641.9 s | 619.5 s |
| fit line | 8 bands by 19 vc at vddl nominal | 237.7 s | 174.0 s |
| fit line_1770, line_1830 | 8 bands by 7 vc at vddl ±30 mV | 174.3 s | 124.2 s |
| fit pump, pump_wide | 10 vc by 9 errors, each setting | 201.1 s | 209.6 s |
| fit nodes | the analog top, 5 vc, AC on each node | 49.7 s | 53.6 s |
| noise/detector | both detectors and pumps at zero error | 41.8 s | 38.5 s |
| noise/baseline | switching points of the cell under test | 20.9 s | 21.8 s |
| fit climb1, climb2 | each pump into its free node | 29.1 s | 35.8 s |
| fit duty | receiver into the line | 14.1 s | 15.1 s |
| noise/pump_idle, pump_pulse, cell_noise | .noise | 12.7 s | 13.3 s |
| Total ngspice CPU | | 1,423 s | 1,305 s |
| Wall time of the bench | | 24.5 min | 23.3 min |

Python took 5 s of CPU in both runs, of which the supply-ripple run of the model is 0.8 s. The controller's three reset-to-lock runs through Icarus take a few seconds. The fit is 706 s of the 1,423 s, and the line tables alone are 412 s of it, in 264 transients of 1.5 s each.

The loop bench at tt on commit 664e79f (`signoff sim signoff/sirdll.toml loop --corner tt`, load about 8) took 27.3 minutes: 426 s of ngspice CPU for its fit, 14 s for the operating point and 1,181 s for the 150-cycle transient (32,236 time points). Its fit on commit 0d70570 is the model bench's fit above (706 s). The loop bench was not run on 0d70570, because its transient deck did not change. The fit without the supply tables holds the same nominal line, pump, lag and node tables to the last digit as the model bench's fit, and the bench gave the figures of the datasheet's sign-off run at tt (static phase error 6.266 ps, power 4.8224 mW, settling error 2.79%).

## What was cut

- Line tables. Each point is first run 4.5 ns past its timed reference edge (8.7 ns in all) instead of 8 ns past it, and only a point whose last timed crossing falls within 100 ps of that stop is run again to the full length. ngspice takes the same time steps up to the stop, so the delays are bit-identical: eight bands at 0.9 V gave the same out delays to the last digit at both stops, and the whole tt fit of 664e79f is identical to that of 0d70570 in every table and figure. At tt no point needed the second run. Eight points at 0.9 V run on their own took 9.5 s against 11.6 s at the full stop (18% less for 29% less simulated time), because each transient first solves its operating point, about 0.4 s a point. In the fits the line tables took 298 s against 412 s, and part of that difference is the machine's load.
- Loop bench. Its comparison with the model runs at vddl nominal, so its fit leaves out the two supply tables (174 s at tt). The bench already took its preset band from the nominal table of its own fit and builds no second line table.
- Fault. filters_swapped now fails rates_q, a row of the rates bench (below), instead of loop_q, which reran the whole model bench at three corners.

We tried the eight bands as eight instances in one transient at 0.9 V. It took 82.1 s against 11.6 s for the same eight points run one after another in one deck, and moved the out delays by up to 0.012 ps, so the tables keep one instance a run. A coarser time step would move the delays (the table at the top of this note), and the supply grid of 0.3 V was left as it is.

## Rates bench

bench/rates.py prints q and fn_mhz from the same tables as the model: the nominal line table of every band (for the lock point, which is chosen over all bands), the receiver's duty, the pump deck at the pump grid points that the lock point's interpolation reads, and the node deck at the node grid points that it reads. It shares model.fit's decks, model.loop.lock_point and model.fit.loop_numbers, and runs no supply tables, wide pump, climbs, noise estimate or controller. Rows rates_q and rates_fn hold the bars of loop_q and natural_frequency at every corner.

| Figure at tt | model bench, 0d70570 | model bench, 664e79f | rates bench, 664e79f |
|---|---|---|---|
| Lock band, vc1, vc2 | 2, 0.830, 0.752 V | 2, 0.830, 0.752 V | 2, 0.830, 0.752 V |
| K1, K2 | 313.4, 311.3 ps/V | 313.4, 311.3 ps/V | 313.4, 311.3 ps/V |
| Ip1, Ip2 | 241.0, 241.5 µA | 241.0, 241.5 µA | 241.0, 241.5 µA |
| C1, C2 | 930.3, 495.3 fF | 930.3, 495.3 fF | 930.3, 495.3 fF |
| q | 0.7313 | 0.7313 | 0.7313 |
| fn_mhz | 8.8339 | 8.8339 | 8.8339 |
| supply_jitter_pp_ps (model) | 3.4484 | 3.4484 | |
| rj_ps_rms (estimate) | 0.5529 | 0.5529 | |
| reset_to_lock_us | 0.88 | 0.88 | |
| ngspice CPU | 1,423 s | 1,305 s | 240 s |

All figures come from the model fitted on the extracted line and the schematics of the other cells. The rates bench's pump rows are byte-identical to the fit's. Its node totals at 0.45 V differ from the fit's by 0.0015%, because the node deck there starts at that point rather than after 0 V and its operating point converges from another guess. The rates bench at the other two corners, same command on commit 664e79f:

| Corner | Band, vc1, vc2 | q | fn_mhz | ngspice CPU | Wall time |
|---|---|---|---|---|---|
| tt | 2, 0.830, 0.752 V | 0.7313 | 8.8339 | 240 s | 4.1 min |
| ss_hot | 0, 1.018, 1.032 V | 0.7077 | 9.5761 | 250 s | 4.2 min |
| ff_cold | 4, 0.949, 0.873 V | 0.7321 | 10.0298 | 381 s | 6.4 min |

At ss_hot 38 of the 152 line points were run again to the full stop (42 s). At ff_cold the node deck took 124 s for three points, against 23 s for two at tt. The model bench was not run at ss_hot or ff_cold, so the rates bench's figures there are not compared with it.

With tests/faults/filters_swapped.patch applied to a copy of the tree, the rates bench at tt gave q = 1.3704 (fn 8.8279 MHz), so rates_q fails, in 4 minutes.

## CI estimate

The loop and model benches were timed at tt only, and the rates bench at every corner. For the other corners we scale the first two by the ratios of the sign-off run of commit b455ef9 (ff_cold took 1.19 times tt in the loop bench and 1.32 times in the model bench, and ss_hot about as long as tt). These are estimates at the load of our runs (about 8 on 8 cores), which is close to what CI puts on the machine itself.

| Stage | Before (0d70570) | After (664e79f) |
|---|---|---|
| Spec stage, longest bench (loop at ff_cold) | about 38 min | about 32.5 min |
| Model bench at ff_cold | about 32 min | about 31 min |
| filters_swapped fault, longest corner | model bench with the loop ringing, at least 31 min | rates bench, about 6.5 min (ff_cold) |
| Other three faults (tuning, duty, logic) | a few minutes | a few minutes |

The sum of these stages before the change is more than the recorded 52 to 60 minutes of CI, so the loaded machine here runs slower than CI did. We scale the recorded time by the ratio of the two columns and leave about 5 minutes for the packages, pytest and the line's own configuration as they were. CI should then take about 31 to 36 minutes after the change. The spec stage is then bound by the loop and model benches at ff_cold, which are within a few minutes of each other, and the fault stage by the rates bench.

About 15 more short bench runs for the crossing rows take one core each for about 3 minutes. During the spec stage the six long benches hold six of the eight cores for about 30 minutes, which leaves about 60 core-minutes for the short benches. The three rates runs and the short benches already in CI (tuning, duty with its 20 samples, logic, flow) use about 40 of them. The crossing rows need about 45 core-minutes against the 20 left, which lengthens the spec stage by about 3 minutes, so CI would take about 34 to 39 minutes.

A second loop and model bench pair for the third-order variant does not fit. Twelve long benches on eight cores would make the spec stage about 55 minutes. Staying under 45 minutes then needs at least one of the following:
- A shorter noise estimate. The kick transient is 620 s of the model bench's 1,305 s at tt, and its six whole lines could become chains of three cells if a three-cell cut of the extracted line were drawn and extracted.
- Fewer fits per corner. The loop and model benches each fit the line (300 s with the supply tables, 172 s without) and both pump settings (190 s) at every corner, so the variant would make four fits a corner. The loop bench needs only the lock setting's pump table, but the fit check asks for both.
- The variant's configuration on a second CI machine, since it is a configuration of its own.
