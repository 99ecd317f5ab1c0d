# Block benches at the crossings

The sign-off corners pair slow transistors with heat and fast transistors with cold, at the supply that
makes each one worst. The crossings set the other ends of the specification's ranges against each other,
and the passives against the transistors. They are defined in sim/spice.py (EXTRA_CORNERS, CROSSINGS):

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot | ff | 1.71 V | 125 °C | low |
| ss_rclow | ss | 1.71 V | 125 °C | low |
| ff_rchigh | ff | 1.89 V | -40 °C | high |

`python3 bench/crossings.py` runs the shortest bench of every block at each crossing, one ngspice process
at a time, in build/crossings/<crossing>/<block>/, and keeps each result there as row.json. `--crossing`
and `--block` pick a subset, and `--note` writes the table below from the stored rows. The runs are not
part of CI. Each row names the last commit of the cells its bench reads, so a row that predates a change
to those cells can be told apart. A bench that stops, or gives no figure, is a failed row.

## Benches and criteria

The figures are from the schematic netlists in cells/ and top/. Power budgets hold at tt alone, so they
are printed and not judged here.

| Block | Bench and cases | Judged |
|---|---|---|
| clkrx | bench/clkrx.sp, 500 MHz, common mode 0.6, 0.9 and 1.2 V | ref duty within 50 ± 0.5% at each common mode |
| dcell | bench/tuning.py, eight bands, vc 0.4 to 1.4 V | f_low at most 400 MHz, f_high at least 600 MHz, band overlap at least 10%, worst band step inside the 0.8 V window |
| tapmatch | delay table of the same tuning run, at the lock point of 400, 500 and 600 MHz | midpoint inverter against transmission gate within ±8 ps at 500 MHz |
| pfd | bench/pfd.py with its pump: errors of 0, ±10, ±20 and ±100 ps at 500 MHz, the arm case, the race case at 120 ps | charge monotonic in the error, gain within ±10 ps at least half the overall gain, pulses on both outputs at zero error, no pulse before arm and dn first, first dn of the race within 20 ps of the steady ones |
| cpump | bench/cpump.py, DC sweep and preset | up/down mismatch at most 5% over vc 0.4 to 1.4 V, preset pulls vc below 0.1 V |
| cfilt | node deck of bench/cpump.py, one unit at 10 MHz | a capacitance is measured (the unit has no limit of its own) |
| bias | bench/bias.py, operating point and supply ramps of 0.1 and 10 µs | ip1 reaches 2 µA and ends within 5% of the operating point on both ramps |
| div8 | bench/div8.py, 300 to 700 MHz and four seeded start states at 500 MHz | divides by 8 with full swing in every run |
| wincmp | bench/wincmp.py, the two equal-input sweeps and the held cases | mean and single trip points within 50 mV of their ladder taps, no other output trips, every held case right |
| lksamp | bench/lksamp.py, outr swept ±200 ps against refr | every flag changes once, with the right polarity |
| clkmon | bench/clkmon.py, 3.5, 5 and 7 µA | trips within 50 ns of the last edge, never while the clock runs at 400 MHz |
| outbuf | bench/outbuf.sp, last two line cells, tapmatch and the buffer into 100 fF | clk_out duty within 47 to 53% |
| path | bench/duty.py, receiver, line at its 500 MHz lock point, tapmatch and outbuf | clk_out duty within 47 to 53% |

## Results

<!-- crossings table: written by bench/crossings.py --note; do not edit by hand -->
<!-- end of crossings table -->
