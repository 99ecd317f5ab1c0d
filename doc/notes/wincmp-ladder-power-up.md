# wincmp: the reference ladder after power-up

wincmp's reference ladder is eighteen xhigh_po units, about 790 kOhm in all, with about 0.5 pF of MIM
capacitance on each of its five taps against kickback (the note on tap kickback). After a fast supply
ramp the taps climb with a time constant of about 0.35 us at ss_hot, far slower than the band search,
which reads wincmp every six clk_div cycles (96 ns at 500 MHz).

Cause. A release of rst_n before the taps have settled lets the search compare vc1 and vc2 with taps
that are still low. The mean can then read above the centring threshold although it lies under it, so
that the search steps past the band that reaches one period and ends in one that cannot reach it: lock
stays low, and neither out-of-band flag rises. At ss_hot, 300 ns after a 20 ns ramp the centring tap
stood at 0.585 V of its 1.046 V and the window's long-delay tap at 0.808 V of its 1.237 V (`python3
bench/wincmp.py --part powerup --corner ss_hot`, schematic).

Fix. The ladder is kept: a faster one needs either less resistance, and more than its 2.3 uA of
string current, or less capacitance on the taps, and their kickback back. The datasheet gives the
least time for which rst_n stays low after vdd and vddl are within their range, 2 us, from the
block run below. The project's cold starts begin with both supplies settled, so they do not cover a
release during the ramp.

The block run. vdd ramps from 0 V in 20 ns with no initial condition, clk_div starts 10 ns after the
ramp ends, vc1 and vc2 sit at 0.88 V (scaled with vdd), and each tap is read at every clk_div rise.
The figure is the time after the ramp from which every later read lies within 10 mV of the tap's
settled value, the mean of its last 16 reads of a 4 us run.

| Corner | Every tap within 10 mV | Last tap | ngspice CPU |
|---|---|---|---|
| tt | 1.258 us | r11 (centring) | 239 s |
| ss_hot | 1.610 us | r11 (centring) | 235 s |
| ff_cold | 0.954 us | r11 (centring) | 414 s |
| ss_cold (crossing) | 1.610 us | r11 (centring) | 342 s |

The CPU is of one deck, with two decks side by side on an 8-core Intel Xeon at 2.0 GHz. The resistor corner, not the
temperature, sets the time: ss_hot and ss_cold, both with high resistance, agree to the 16 ns read.
Read from the same runs, a 20 mV limit gives 1.37 us and a 5 mV limit 1.85 us at ss_hot, both under 2 us.
