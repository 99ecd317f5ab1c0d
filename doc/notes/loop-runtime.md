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
