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

sim.spice records the ngspice CPU of every deck that it runs and appends it to the deck's log, and the model and rates benches print it by deck. We measured the model bench at tt with `signoff sim signoff/sirdll.toml model --corner tt`, once on commit 0d70570 (the code as it stood, with only this record added) and once on commit 664e79f. Five other members' simulations shared the 8 cores at the time (load 6 to 8), and under that load the same deck takes up to 1.7 times the CPU of a quiet machine: the kick transient took 376 s quiet (the noise estimate's note) and 620 to 640 s here.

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

## What was cut

- Line tables. Each point is first run 4.5 ns past its timed reference edge (8.7 ns in all) instead of 8 ns past it, and only a point whose last timed crossing falls within 100 ps of that stop is run again to the full length. ngspice takes the same time steps up to the stop, so the delays are bit-identical: eight bands at 0.9 V gave the same out delays to the last digit at both stops, and the whole tt fit of 664e79f is identical to that of 0d70570 in every table and figure. At tt no point needed the second run. The first pass saves 28% of the line's CPU, less than its 29% of simulated time, because every transient first solves its operating point (about 0.4 s a point at tt).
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

All figures come from the model fitted on the extracted line and the schematics of the other cells. The rates bench's pump rows are byte-identical to the fit's. Its node totals at 0.45 V differ from the fit's by 0.0015%, because the node deck there starts at that point rather than after 0 V and its operating point converges from another guess. With tests/faults/filters_swapped.patch applied to a copy of the tree, the rates bench at tt gave q = 1.3704 (fn 8.8279 MHz), so rates_q fails, in 4 minutes.
