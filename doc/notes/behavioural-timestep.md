# Behavioural loop: timestep too small at 29 ns

After gate loads and the longer pfd reset delay were added to the behavioural cells, the closed loop at tt with a 2 ps step limit stopped at 29.0 ns with "Timestep too small, timestep = 2.5e-24". The node named was the arm source's branch, which carries no signal at that time.

The likely cause is the time grid. The time points fell on a 2 ps grid, and every bridge and gate delay was a whole number of picoseconds. A digital event could therefore be scheduled a rounding error away from the clock source's breakpoint at 29.0 ns, and the simulator tried to step between the two. The run before the change had passed, which fits a coincidence of timing rather than a fault in the circuit.

We set the adc_bridge delays of pfd, div8, lksamp and wincmp to 1.37 ps, off the picosecond grid, so that no chain of delays lands on a source corner. The same deck cut at 40 ns then passed 29 ns, and the full runs at all three corners completed (build/behavioural/loop_*_2ps).
