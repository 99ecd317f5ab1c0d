# Closed loop: run time

The closed-loop deck holds the twelve transistor cells, five kit buffers for the controller's outputs and the forwarded-clock source. ngspice runs it with trap integration and a 10 ps maximum step. A line timed at 5, 10, 20 and 40 ps maximum step moved by 0.4, 2 and 8 ps against the 5 ps run, so 10 ps keeps the edge error well under the 10 ps lock criterion.

Every loop run also makes a line delay table (8 bands by 10 control voltages) to pick its preset band and start voltage. That table takes about two minutes.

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
