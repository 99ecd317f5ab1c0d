# Cold start on transistors

The controller's reset-to-lock figure comes from the logic bench, which closes the controller around the phase model. We ran the whole start-up once on transistors at tt and 500 MHz, from reset through the band search to the lock flag and 150 reference cycles past it, to see whether the cells give the controller the same inputs and to watch the drop of wide at lock.

## Testbench

bench/coldstart.py (`make coldstart`, outside CI) takes the closed-loop deck of bench/loop.py: the extracted line, every other block as its schematic, DC supplies from t = 0 and the forwarded clock of the loop bench. Only the controller's six outputs are replaced. b0, b1, b2, pre, arm and wide are PWL sources with 100 ps edges, each through sky130_fd_sc_hd__buf_2, and each steps at the clk_div time of the trace row in which the controller changed it. The trace is the model's run at 500 MHz (`python3 tb/run.py reset-to-lock model/fits/tt.json`). After its last row, the lock flag, the outputs stay at band 2, presets open, armed and wide low.

The bench checks its inputs before the transient:

- It steps the model with the trace's outputs and fails unless vc1 and vc2 follow the trace within 20 uV at every row, so the trace must come from the fit in model/fits.
- It runs a Python copy of the sequencer and lock counter of rtl/ on the model's inputs and fails unless it gives the trace's band and lock flag at every cycle.

On transistors the flags are read 20 ps before each rising edge of the transistor clk_div. Each edge is paired with the model cycle whose clk_div time is nearest.

The run used the cells, top, controller and fits of commit cd78e79 at tt, to 908 ns (454 reference cycles) with a 10 ps maximum step. ngspice took 1,850 s of CPU on one thread (4.07 s a reference cycle, 96,275 time points), beside the ripple run.

## Results

| Figure | Transistors | Model |
|---|---|---|
| rst_n released to lock flag | 0.560 us (35 clk_div cycles) | 0.560 us (35 clk_div cycles) |
| Band search reads | cycle 12 band 0 to 1, cycle 18 band 1 to 2, cycle 24 track | the same |
| Samples of the final lock count | cycles 23 to 38 | cycles 23 to 38 |
| pfd1 error over the last 32 cycles | -6.29 ps mean, 1.83 ps p-p | -7.19 ps mean |
| vc1, vc2 at the end | 0.824, 0.796 V | 0.822, 0.737 V |
| Supply power over the last 32 cycles | 4.82 mW | |

The transistor reset-to-lock is the edge at which the lock counter, fed with the transistor samples on the trace's schedule of clears, reaches 16 good samples (early and late low and no node flag). It is the same edge as the model's. The Python copy of the controller run on the transistor samples steps the band at the same reads and arms at the same edge, so the controller would have made every decision of the trace on transistors.

![Cold start at tt](../plots/coldstart_tt.png)

The plot is written by doc/plot_coldstart.py from the run folder. Transistor nodes are plotted as cycle means (see below).

## Inputs, cycle by cycle

The transistor divider rises 5.92 ns before the model's clk_div time at every cycle. div8 has no reset and starts from its operating point. The controller's outputs therefore change about three reference cycles after the transistor edge they belong to.

| Cycle | Model | Transistors | Cause |
|---|---|---|---|
| 1 | mlo, v1lo, v2lo | none | wincmp's latches hold their power-up state until the first clk_div edge, while the controller is in reset |
| 7 | mhi, mcen, v1hi | mlo, v1lo, v2lo | the latch holds the decision of the edge before arm |
| 8 | mhi, mcen, v1hi, v2hi | early, rng | latency, and the transistor loop climbs more slowly (vc2 1.349 V against 1.414 V, error still early) |
| 9 to 12 | v2hi at 9, rng low | rng high | latency, then rng (below) |
| 13, 14 | v2hi low | v2hi high | latency over the band step |
| 19 | mhi low | mhi high | latency over the band step |
| 22 | mcen, v1hi low | mcen, v1hi high | latency while vc1 falls through 1.4 V |
| 32 to 55 | rng low | rng high | rng (below) |

wincmp evaluates at the rising clk_div edge and its latches hold the result for the whole period, so the controller reads at each edge what wincmp decided one edge before. The model gives the flags of the nodes at the edge itself. With the transistor flags moved back one cycle, only three differences remain. At cycle 7 the transistor edge comes 5.9 ns earlier in the fast climb after arm (nodes at 1.04 and 0.82 V against the model's 1.46 and 1.24 V). At cycles 8 and 13 the transistor vc2 lies within 60 mV of the 1.4 V tap (1.349 and 1.402 V), and it moves more slowly than the model's (1.414 and 1.265 V).

rng differs where the first half delays the edge by about the reference high time. In band 0 with vc1 above 1.7 V the model's first half takes 1,007 to 1,028 ps against a high time of 997 ps. At lock it is within a few ps of it. lksamp's range flop decides this through its own inverter chains (refr through three inverters, midr through four), which the model does not carry. rng is read only at the range check (cycle 6), where both give 1.

No difference falls on a search read (cycles 12, 18 and 24) or inside the final lock count.

## Control nodes within a cycle

Both control nodes carry a kick that follows the edges in the line. At lock, vc1 steps between 0.773 V (refr high) and 0.844 V (refr low), and vc2 between 0.883 and 0.745 V, with a ring about 250 ps apart, one cell's delay. The charges on the two nodes are equal and opposite (about 65 fC on 0.9 and 0.5 pF). We did not separate the sources of the kick. The line's varactors, whose wells are the cells' switching nodes, couple into the nodes, and the two halves carry edges of opposite direction at any time, which fits the opposite charges. The model's line tables are made with both nodes held by sources, and its node is a cycle average. This has two consequences:

- bench/loop.py samples vc1 and vc2 at refr's rising edge, inside the kick. At lock it reads vc1 16 mV below and vc2 16 mV above their cycle means (0.794 and 0.832 V against 0.810 and 0.816 V). This bench compares cycle means.
- wincmp evaluates at the clk_div edge, about 0.6 ns before refr rises, where vc1 is at its top and vc2 at its bottom. At lock its node comparators see vc1 34 mV above and vc2 66 mV below their means, and its mean comparators a mean 16 mV low. None of this run's reads came within these margins of a threshold.

## Switch to the lock setting

wide fell at 608 ns with the lock flag. Before is the mean of the last 8 reference cycles before the switch, settled the mean of the last 32 cycles of the run, and furthest the largest departure from the level before.

| Quantity | Transistors: before, settled, step | Transistors: furthest | Model: step | Model: furthest |
|---|---|---|---|---|
| vc1 (cycle mean) | 810.2, 823.9 mV, +13.7 mV | -34.2 mV | +0.4 mV | -3.6 mV |
| vc2 (cycle mean) | 816.4, 795.9 mV, -20.5 mV | -76.5 mV | -11.2 mV | -12.1 mV |
| pfd1 error | -3.97, -6.29 ps, -2.33 ps | -34.3 ps | -3.36 ps | -4.5 ps |

Lock is held through the switch:

- none of the 149 reference cycles after it has its error outside lksamp's window (-60 to 60 ps)
- vc1 and vc2 stay between 0.671 and 0.914 V at every time point, kicks included
- none of the 18 clk_div samples after the flag is bad, so the loss count never starts

The dip is the pump settling to its new reference. We ran the drop alone near lock (`bench/coldstart.py --switch`: band 2, both nodes started at 0.80 V with the presets open and wide high, wide falling at 100 ns, 344 s of CPU). The pump's reference node ip1, which carries the gates of the 48 source fingers, settles with a time constant of about 7 ns. The sink's gate nbias follows through the matching amplifier and its 0.2 pF pole about 3 ns later (half of its step after 7.7 ns, against 4.8 ns for ip1). In the meantime the sink is stronger than the source in the reset overlap of every cycle, and both nodes are pulled down. The error reaches -39 ps 11 ns after the drop and is back inside 10 ps after 23 ns. The model changes pump tables at the clk_div edge, and its matching-loop lag follows vc moves only, so it shows no dip. At tt the dip leaves 26 ps of the window. The other corners were not run.

## Model against transistors during acquisition

- In band 0 the model's vc1 reaches vdd, while the transistor pump stops at 1.73 V (cycle mean).
- After the step to band 2 the model undershoots (vc1 down to 0.659 V, error down to -57 ps) and settles by 490 ns. The transistors settle without undershoot by 383 ns. Both enter the lock window at 354 ns, so the lock count starts at the same cycle. We have not traced the model's undershoot. It starts from vc1 at vdd, about 100 mV above where the transistor node starts.
- The model's vc2 settles 68 mV below the transistor cycle mean in the wide setting (0.748 against 0.816 V) and 59 mV below it in the lock setting. This is the offset of loop two's lock point that the note on the phase model (Phase model: edge-by-edge loop and its fits) leaves open.
