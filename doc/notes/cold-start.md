# Cold start on transistors

The controller's reset-to-lock figure comes from the logic bench, which closes the controller around the phase model. The cold-start bench runs the same start-up on transistors at 500 MHz, from reset through the band search to the lock flag and past the drop of wide, with the SystemVerilog controller of rtl/ in the loop. Every decision is taken by the RTL on the transistors' own flags, so the run keeps its meaning where those flags differ from the model's.

## Testbench

bench/coldstart.py (`make coldstart CORNER=tt`, outside CI) takes the closed-loop deck of bench/loop.py: the extracted line, every other block as its schematic, DC supplies from t = 0 and the forwarded clock of the loop bench. The six PWL sources in front of the kit buffers are replaced by the controller.

- bench/coldstart_ctrl.sv gathers the pins of sirdll_ctrl into one output vector and one input vector. The register port is tied off, so the controller runs on its reset values (enabled, auto-relock, lock count 16, loss count 4, wide taken from the lock flag).
- The bench compiles the wrapper and rtl/*.sv with iverilog, and ngspice runs the result in d_cosim (simulation="ivlng").
- adc_bridge devices read clk_div from the transistor div8, clkmon's miss and the ten flags of wincmp and lksamp. A dac_bridge drives band, pre, arm and wide into sky130_fd_sc_hd__buf_2 cells with 100 ps edges, as in the loop bench, and copies lock, both out-of-band flags and rst_n onto monitor nodes.
- rst_n is requested at 40 ns and taken by an XSPICE flop on the next falling clk_div edge. The controller sees it high from the fourth transistor clk_div edge (edge 3), after three edges in reset, as in the logic bench.
- The transient stops 80 reference cycles after lock rises (an ngspice `stop when` on the lock monitor), or at 600 reference cycles.

Every XSPICE delay is set in the deck:

| Part | Delay |
|---|---|
| clk_div and rst_n request bridge | 1 ps |
| flag bridge | 21 ps, so a flop reads each flag as it was 20 ps before the clk_div edge |
| rst_n flop | 1 ps on every path |
| d_cosim outputs | 300 ps, standing for the clock-to-output of the controller's flops |
| dac_bridge | 100 ps rise and fall into the kit buffer |

Two properties of ivlng shape the wrapper:

- ivlng puts the first node of a d_cosim port list on the most significant bit of the vector. The wrapper lists its pins in one concatenation for each vector, and the bench fails unless these match the bridge nodes of the deck, in order.
- ivlng watches ports in declaration order. In a small test an output that changed while the inputs were first driven at time 0 was never reported when the output vector came after the inputs, so the wrapper declares its output vector first.

An `op` analysis in the same deck as d_cosim hung ngspice in a small test, so the operating-point check is a deck of its own. d_cosim starts every output low, so the transient's operating point has band 0 with the presets open and the detectors disarmed. The reset state (presets closed, wide high) reaches the buffers 0.44 ns later. The check deck holds the six buffer inputs low to match.

The model runs beside the transistors at the same corner. `tb/run.py reset-to-lock model/fits/CORNER.json` writes the trace of the controller in Icarus around the committed fit, and the bench steps the model with the trace's outputs. It fails unless vc1 and vc2 follow the trace within 20 uV at every row. The model's times are moved by the offset between the two release edges (10.08 ns at tt), because div8 starts from its operating point.

The bench writes into build/coldstart/CORNER/:

| File | Contents |
|---|---|
| coldstart_cycles.csv | one row a reference edge: pfd1 error, vc1 and vc2 at refr's edge and as cycle means, early, late, and band, pre, arm, wide and lock read mid-cycle |
| clkdiv_samples.csv | one row a clk_div edge: the flags 20 ps before it, vc1 and vc2 as means over the cycle after it, and the controller's outputs after it |
| model_cycles.csv | the model's error and nodes, one row a reference cycle |
| summary.json | the figures below, read by doc/plot_coldstart.py |

Lock is held through the drop of wide when the controller's lock flag stays high from its rise to the end of the run and the run has at least four clk_div edges after the drop, enough for the loss count to act. The dip is the furthest departure of the pfd1 error from its mean over the 8 reference cycles before the drop. The margin is what the error itself leaves to the corner's lksamp window (from the fit) at that point.

## Runs at three corners on the margin repairs

These runs hold the lvt line as extracted, the pump with its fixed sink, the detector and comparator of
the crossing repairs and the fits of commit 11feb6e (`make coldstart CORNER=X` on that commit, one
thread each, with other simulations on the machine).

| Figure | tt | tt, model | ss_hot | ss_hot, model | ff_cold | ff_cold, model |
|---|---|---|---|---|---|---|
| rst_n released to lock flag | 0.624 us (39 clk_div cycles) | 0.512 us (32) | 0.416 us (26) | 0.416 us (26) | 0.816 us (51) | 0.800 us (50) |
| Band at lock | 3 | 2 | 1 | 1 | 5 | 5 |
| Highest vc1 after arm (cycle mean over a clk_div cycle) | 1.757 V | | 1.319 V | | 1.889 V | |
| Lock held through the drop of wide | yes, 10 reads after it | | yes | | yes | |
| Dip of the pfd1 error at the drop | -36.5 ps | | -41.0 ps | | -21.6 ps | |
| Margin to the design window (-60 to 60 ps) | 22.1 ps | | 11.4 ps | | 39.4 ps | |
| Reference cycles outside the window after the drop | 0 of 79 | | 0 of 79 | | 0 of 79 | |
| Lowest node after the drop (kicks included) | vc2 0.377 V | | 0.764 V | | 0.610 V | |
| pfd1 error over the last 32 cycles | -2.10 ps mean, 2.63 ps p-p | | -14.60 ps mean, 10.30 ps p-p | | -1.00 ps mean, 1.79 ps p-p | |
| vc1, vc2 over the last 32 cycles (cycle means) | 0.733, 0.498 V | | 0.884, 0.889 V | | 0.959, 0.686 V | |
| Supply power over the last 32 cycles | 4.91 mW | | 3.92 mW | | 6.16 mW | |
| CPU | 2,532 s | | 1,863 s | | 3,320 s | |

![Cold start at tt](../plots/coldstart_tt.png)

![Cold start at ss_hot](../plots/coldstart_ss_hot.png)

![Cold start at ff_cold](../plots/coldstart_ff_cold.png)

The loop locks from reset at all three corners and holds lock through the drop of wide. lksamp's own
windows are wider than the design window at ss_hot (-111 to +71 ps on its block bench) and narrower at
ff_cold (-44 to +54 ps), so the dips leave about 70 ps and 22 ps of those windows. The controller reads
lksamp itself, so the held lock is the transistors' verdict.

- At ff_cold vc1 still runs to the supply while band 0 to 3 are too short, as the search expects, and
  leaves it once the band passes the lock point. The fixed sink pulls it from 1.87 to 1.55 V in the
  band 4 read and to 0.93 V in band 5 (the note on the pump at the top rail). Before the repair it
  stayed at 1.92 to 1.97 V and the loop never locked.
- At tt the transistors end the search in band 3 where the model ends in band 2. Band 2's lock point
  lies at a mean of about 1.09 V, 10 mV under the 1.10 V centring threshold, and the transistors' mean
  in band 2 read above it. In band 3 vc2 settles at 0.50 V and dips to 0.377 V after the drop of wide,
  under the node comparators' 0.40 V threshold for one clk_div sample. One bad sample does not start a
  loss, so lock holds, and the power in band 3 is 4.91 mW against 4.82 mW in band 2. Both figures
  are open items (signoff/pending).
- At ss_hot the last 32 cycles still carry the end of the settling after the drop (10.3 ps p-p), so
  they would not pass the loop bench's 10 ps criterion. The run stops 80 cycles after lock.

## Runs on the cells of commit f6b1de5

| Corner | Command | Transient run at | Stop | CPU (one thread) |
|---|---|---|---|---|
| tt | `python3 bench/coldstart.py --corner tt`, figures from `--reuse` at e6122c5 | e5ecea0 | 778 ns, 83,734 time points | 2,267 s (5.82 s a reference cycle) |
| ss_hot | `make coldstart CORNER=ss_hot`, figures from `--reuse` at e6122c5 | 15bdb97 | 635 ns, 67,647 time points | 1,658 s (5.22 s a reference cycle) |
| ff_cold, short | `python3 bench/coldstart.py --corner ff_cold --cycles 110` | e6122c5 | 224 ns by the cycle count, 24,511 time points | 783 s (6.99 s a reference cycle) |

All three ran on the extracted line of `make extract` and the cells, top and fits of f6b1de5, with other members' simulations on the same machine.

## Results on the cells of commit f6b1de5

| Figure | tt | tt, model | ss_hot | ss_hot, model |
|---|---|---|---|---|
| rst_n released to lock flag | 0.560 us (35 clk_div cycles) | 0.560 us (35) | 0.416 us (26) | 0.336 us (21) |
| arm and band steps (clk_div edge) | arm 6, 0 to 1 at 12, 1 to 2 at 18 | the same | arm 6, 0 to 1 at 12 | arm 6, no step |
| Band at lock | 2 | 2 | 1 | 0 |
| Lock held through the drop of wide | yes, 10 reads after it | | yes, 10 reads after it | |
| Dip of the pfd1 error at the drop | -34.4 ps from -3.9 ps | -4.5 ps | -52.0 ps from 0.0 ps | -11.4 ps |
| Margin left to lksamp's window (-60 to 60 ps) | 21.7 ps | | 8.0 ps | |
| Reference cycles outside the window after the drop | 0 of 79 | | 0 of 79 | |
| pfd1 error over the last 32 cycles | -6.31 ps mean, 5.81 ps p-p | | -7.65 ps mean, 7.09 ps p-p | |
| vc1, vc2 over the last 32 cycles (cycle means) | 0.822, 0.797 V | | 0.591, 0.562 V | |
| Supply power over the last 32 cycles | 4.82 mW | | 3.87 mW | |

The plots of these runs were replaced by those of the runs above. doc/plot_coldstart.py writes them from the run folder, with the transistor nodes as cycle means (see below).

### tt against the replay run

The earlier bench drove the six outputs as PWL sources from the model's trace and replayed the transistor samples through a Python copy of the sequencer and lock counter (commit cd78e79, 908 ns, 1,850 s of CPU). With the RTL itself in the loop at tt every decision falls at the same edge: arm at edge 6, the search reads at edges 12, 18 and 24, the final lock count on edges 23 to 38, and lock at 0.560 us, as in the replay and in the model. The drop of wide gives the same dip (-34.4 ps against -34.3 ps) and the same node steps (vc1 +12.0 mV settled and -34.2 mV furthest, vc2 -19.7 and -75.7 mV). The p-p error over the last 32 cycles is 5.81 ps against 1.83 ps because this run stops 80 cycles after lock instead of 150, so those cycles still carry the end of the settling after the drop. The margin of 21.7 ps is taken from the error itself (-38.3 ps). The replay's note gave 26 ps from the departure alone.

The controller's outputs now change 0.44 ns after the transistor clk_div edge. In the replay they changed at the model's clk_div time, about three reference cycles later. The flags at every clk_div edge are in clkdiv_samples.csv.

### ss_hot

At ss_hot the controller on the transistors takes a decision that the model does not. In band 0 both loops climb to cycle means of 1.05 to 1.09 V, and at the read on edge 12 wincmp reports the mean above the centring threshold (1.045 V at this corner), so the search steps to band 1. The model's nodes stand at 1.00 and 1.02 V there, below the threshold, and the model's search ends in band 0. This is the case that a replay of the model's trace could not follow. In band 1 the nodes settle at 0.59 V, inside wincmp's window (0.475 to 1.235 V), the read on edge 18 ends the search, and the 16 good samples on edges 14 to 29 raise lock at 0.416 us, 80 ns after the model.

Lock holds through the drop of wide, but with little room:

- The error dips to -52.0 ps, 8.0 ps inside lksamp's window, against 21.7 ps at tt. No reference cycle leaves the window.
- vc2 falls to a cycle mean of 0.468 V and to 0.424 V at its lowest point, kicks included, 44 mV above the node comparators' low threshold (0.38 V at this corner). vc1 falls to a cycle mean of 0.532 V.
- No clk_div sample from the lock edge on is bad, so the loss count never starts.

We have not separated the causes of the larger dip. Both nodes sit at 0.59 V here against 0.81 V at tt. The band step moved the mean by about 0.48 V (from 1.07 to 0.59 V), so a step taken with the mean just above the centring threshold leaves the lock point low in the window, and the drop of wide then takes vc2 towards its low threshold.

## Not run

- On the cells of commit f6b1de5 the whole cold start at ff_cold was not run, because vc1 stuck at the top rail there and the loop never locked (design review, S8). It has since been run on the repaired pump (above). The short run of 110 reference cycles shows the start of it: the controller arms at edge 6 and vc1 climbs past the 1.89 V supply as a cycle mean 34 ns after arm, reaching 2.006 V (1.992 V as a clk_div cycle mean). The search steps to band 1 at edge 12, as the model's does, and the run ends there.
- The drop of wide alone (`--switch`) was not rerun. Its figures below are from the replay bench.
- 400 and 600 MHz were not run on transistors at any corner.

## Control nodes within a cycle

From the replay run at tt (commit cd78e79). Both control nodes carry a kick that follows the edges in the line. At lock, vc1 steps between 0.773 V (refr high) and 0.844 V (refr low), and vc2 between 0.883 and 0.745 V, with a ring about 250 ps apart, one cell's delay. The charges on the two nodes are equal and opposite (about 65 fC on 0.9 and 0.5 pF). We did not separate the sources of the kick. The line's varactors, whose wells are the cells' switching nodes, couple into the nodes, and the two halves carry edges of opposite direction at any time, which fits the opposite charges. The model's line tables are made with both nodes held by sources, and its node is a cycle average. This has two consequences:

- bench/loop.py samples vc1 and vc2 at refr's rising edge, inside the kick. At lock it reads vc1 16 mV below and vc2 16 mV above their cycle means (0.794 and 0.832 V against 0.810 and 0.816 V). This bench compares cycle means.
- wincmp evaluates at the clk_div edge, about 0.6 ns before refr rises, where vc1 is at its top and vc2 at its bottom. At lock its node comparators see vc1 34 mV above and vc2 66 mV below their means, and its mean comparators a mean 16 mV low.

## Switch to the lock setting

We ran the drop alone near lock at tt on the replay bench (`bench/coldstart.py --switch`: band 2, both nodes started at 0.80 V with the presets open and wide high, wide falling at 100 ns, 344 s of CPU). The pump's reference node ip1, which carries the gates of the 48 source fingers, settles with a time constant of about 7 ns. The sink's gate nbias follows through the matching amplifier and its 0.2 pF pole about 3 ns later (half of its step after 7.7 ns, against 4.8 ns for ip1). In the meantime the sink is stronger than the source in the reset overlap of every cycle, and both nodes are pulled down. The error reaches -39 ps 11 ns after the drop and is back inside 10 ps after 23 ns. The model changes pump tables at the clk_div edge, and its matching-loop lag follows vc moves only, so it shows no dip.

## Model against transistors during acquisition

At tt, from the run closed on the controller:

- In band 0 the model's vc1 reaches vdd, while the transistor pump stops at 1.77 V (cycle mean).
- After the step to band 2 the model undershoots (vc1 down to 0.659 V, error down to -56.8 ps at 398 ns), and the transistors settle without undershoot (error no lower than -5.2 ps). Both enter the lock window at 364 ns, so the lock count starts at the same clk_div edge. We have not traced the model's undershoot. It starts from vc1 at vdd, about 30 mV above where the transistor node starts.
- The model's vc2 settles 69 mV below the transistor cycle mean in the wide setting (0.748 against 0.817 V) and 61 mV below it in the lock setting (0.737 against 0.798 V). This is the offset of loop two's lock point that the note on the phase model (Phase model: edge-by-edge loop and its fits) leaves open.

## Rerun on the pump and controller of commit 8194ad3

`make coldstart CORNER=X` at tt, ss_hot and ff_cold on commit 8194ad3 (the pump with the slower up
release and the wider dummy buffer, the band search that ends on two centred reads, the committed fits
of ef3d0ae), run side by side with the small-signal runs. The ff_cold run's record held three time
points written twice where the run stops at lock and resumes, which the edge finder refused; the
measurement now keeps each repeated time once (bench/coldstart.py, single_times) and was run again on
the same record with --reuse.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| rst_n released to lock flag, transistors | 0.624 us, band 3 | 0.432 us, band 1 | 0.832 us, band 5 |
| The same, model | 0.768 us, band 3 | 0.416 us, band 1 | 0.800 us, band 5 |
| Highest vc1 during the search (cycle mean) | 1.756 V | 1.325 V | 1.887 V |
| Lock held through the drop of wide | yes | yes | yes |
| Dip of the pfd1 error at the drop | -31.7 ps | -38.6 ps | -20.3 ps |
| Margin left to lksamp's window at the dip | 36.9 ps | 24.9 ps | 49.5 ps |
| Reference cycles outside ±60 ps after the drop | 0 of 79 | 0 of 79 | 0 of 79 |
| Both nodes after the drop | 0.437 to 0.762 V | 0.802 to 0.986 V | 0.656 to 0.996 V |
| pfd1 error, vc1, vc2 at the end (cycle means) | +7.96 ps, 0.734, 0.541 V | -4.42 ps, 0.880, 0.920 V | +6.71 ps, 0.956, 0.727 V |
| Supply power at the end | 4.93 mW | 3.94 mW | 6.18 mW |
| ngspice CPU | 1,338 s | 1,188 s | 1,691 s |

Every corner locks and holds lock through the drop of wide, with no clk_div sample of the lock counter
lost. The model's search now ends in the transistors' band at every corner. At tt both end in band 3:
band 2's mean on transistors is 1.130 V, over the 1.100 V centring threshold, so the rule steps on,
although band 2 (0.23 V over the window's centre) and band 3 (0.26 V under it) lie almost equally far
from the centre. After the drop of wide vc2 at tt now stays at 0.437 V or more (0.377 V before), and
its node comparator sees no sample under 0.4 V. At ff_cold vc1 still reaches 1.89 V as a cycle mean
while the early bands are too short, and comes back once the band passes the lock point. At tt the
stall of review M1 is still there: in band 2 vc1 sits at 1.43 to 1.50 V for about 90 ns with the
error at +20 to +30 ps, so the mean reads high and the search steps on before the loop settles. The
rail-rate row, which judges this, is still missed (doc/plots/coldstart_tt.png).

## Rerun on the second-round pump

`make coldstart CORNER=X` on commit 55fce1b (the second-round pump, its fits and the shared charge
options), run beside the sign-off runs of CI and the other cold starts.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| rst_n released to lock flag, transistors | 0.608 us, band 3 | 0.416 us, band 1 | not run |
| The same, model | 0.608 us, band 3 | 0.416 us, band 1 | - |
| Highest vc1 during the search (clk_div cycle mean) | 1.766 V | 1.333 V | - |
| Lock held through the drop of wide | yes, 0 of 79 cycles outside ±60 ps | yes, 0 of 79 cycles outside ±60 ps | - |
| Dip of the pfd1 error at the drop | -39.71 ps | -51.86 ps | - |
| Margin left to lksamp's window at the dip | 26.86 ps | 13.43 ps | - |
| pfd1 error, vc1, vc2 at the end (cycle means) | +3.79 ps, 0.710, 0.555 V | -3.98 ps, 0.913, 0.891 V | - |
| Supply power at the end | 4.936 mW | 3.945 mW | - |
| ngspice CPU | 4,722 s | 3,218 s | - |

The ff_cold run was stopped at 381 of about 960 ns of simulated time, after 74 minutes, at about
5 ns a minute beside CI's run, so that CI could run with fewer decks beside it; the second round's
ff_cold cold start of the pump note (0.800 us in band 5, dip -25.6 ps) was made on ngspice's default
charge tolerance. At ss_hot the dip at the drop of wide is 13 ps deeper than on the first-round pump
(-38.6 ps), and 13.4 ps of lksamp's window is left.
