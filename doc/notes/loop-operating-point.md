# Closed loop: operating point outside the rails

The first closed-loop runs on transistors (bench/loop.py at tt, 10 and 30 cycles) printed a supply power of −16.6 mW. The vdd source was taking in about 9.7 mA instead of delivering it. Splitting vdd into one source a block showed wincmp's branch returning 5.2 mA to the supply at the operating point.

The DC solution was not one that a circuit can reach. In that solution, the mean-low comparator of wincmp had its tail at 3.3 V and its degeneration resistors' far ends at −226 V. The tail is open while the clock is low, and in that run vc1 and vc2 floated at DC, so the operating point rested on gmin and on the resistor model far outside its range. The transient started from that state, and the input gates dumped charge into vc1 and vc2. As a result, both control voltages jumped after arm and the loop did not settle.

We made two changes to the loop bench:

- It runs the operating point in a separate deck, with vc1 and vc2 held at their start voltages. It fails when any node lies more than 0.3 V outside the rails. With vc held, the same cells give a sane operating point (tail at 0.72 V).
- It fails when a supply delivers no power over the measured cycles.

Both checks raise an error, so the bench exits non-zero and signoff reports the run as failed, not as a figure.
