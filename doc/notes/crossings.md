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
part of CI. `--stepping` reruns the benches that run inside the script with a singular-matrix warning of
gmin or source stepping accepted where the stepping then completed, and keeps those runs as extra rows.
Each row names the last commit of the cells its bench reads, so a row that predates a change
to those cells can be told apart. A bench that stops, or gives no figure, is a failed row.

## Benches and criteria

The figures are from the schematic netlists in cells/ and top/. Power budgets hold at tt alone, so they
are printed and not judged here.

| Block | Bench and cases | Judged |
|---|---|---|
| clkrx | bench/clkrx.sp, 500 MHz, common mode 0.6, 0.9 and 1.2 V | ref duty within 50 ± 0.5% at each common mode |
| dcell | bench/tuning.py, eight bands, vc 0.4 to 1.4 V | f_low at most 400 MHz, f_high at least 600 MHz, band overlap at least 10%, worst band step inside the 0.8 V window |
| tapmatch | delay table of the same tuning run, at the lock point of 400, 500 and 600 MHz | midpoint inverter against transmission gate within ±8 ps at 500 MHz |
| pfd | bench/pfd.py with its pump: errors of 0, ±10, ±20 and ±100 ps at 500 MHz, the arm case, and the race cases at 0 and 20 ps (feedback edge first) and -20 ps (reference edge first) | charge monotonic in the error, gain within ±10 ps at least half the overall gain, pulses on both outputs at zero error, no pulse before arm and dn first, each race case as the bench's own race_verdict judges it against its 160 ps reference case |
| cpump | bench/cpump_dc.sp (DC sweep), bench/cpump_preset.sp, and bench/cpump_climb.sp (the climb from the preset with a 100 ps error into 1.2 pF), measured by bench/cpump.py | up/down mismatch at most 5% over vc 0.4 to 1.4 V, preset pulls vc below 0.1 V, vc rises in every cycle of the climb |
| cfilt | node decks of bench/cpump.py at 10 MHz: one unit, and the line and pump loads at vc 0.5, 0.9 and 1.3 V | a capacitance is measured. The ratio C1/C2 of the node totals, with the units of top/sirdll.spice, is printed for the loop's Q row, which the model judges |
| bias | bench/bias.sp, operating point with wide low and with wide high, and the supply ramps of 0.1 and 10 µs of bench/bias.py with wide low | ip1 and ip2 with wide high within 5% of twice their value with wide low, and on both ramps ip1 reaches 2 µA and ends within 5% of the operating point |
| div8 | bench/div8.py, 300 to 700 MHz and four seeded start states at 500 MHz | divides by 8 with full swing in every run |
| wincmp | bench/wincmp.py, the rising equal-input sweeps at each threshold, and the held cases of bench/wincmp.sp | trip points within 50 mV of their ladder taps, no other output trips, every held case right |
| lksamp | bench/lksamp.sp, outr and midr swept ±200 ps against refr, measured by bench/lksamp.py | every flag changes once, with the right polarity |
| clkmon | bench/clkmon.py, 3.5, 5 and 7 µA | trips within 50 ns of the last edge, never while the clock runs at 400 MHz |
| outbuf | bench/outbuf.sp, last two line cells, tapmatch and the buffer into 100 fF | clk_out duty within 47 to 53% |
| path | bench/duty.py, receiver, line at its 500 MHz lock point, tapmatch and outbuf | clk_out duty within 47 to 53% |

## Results

<!-- crossings table: written by bench/crossings.py --note; do not edit by hand -->
| Crossing | Block | Bench | Figures | Verdict | Cells | CPU s |
|---|---|---|---|---|---|---|
| ss_cold | clkrx | bench/clkrx.sp | ref duty 50.07/50.07/50.07% at common mode 0.6/0.9/1.2 V, power 285 uW | pass | c8a9db2 | 17 |
| ss_cold | dcell | bench/tuning.py | f_low 181.0 MHz, f_high 560.5 MHz, overlap 44.6%, band step 0.54 V, cell delay 223.0 to 690.7 ps | fail | a906c6b | 92 |
| ss_cold | tapmatch | bench/tuning.py (delay table) | inverter minus gate path, 400 MHz: -0.4 ps (band 1, 0.79 V), 500 MHz: +5.0 ps (band 0, 0.67 V), 600 MHz: no band | pass | a906c6b | 0 |
| ss_cold | pfd | bench/pfd.py (reduced transfer, arm, two races) | up/dn at zero error 160/167 ps, net -1.26 fC, gain -0.232 fC/ps, race first/steady dn +0 ps 261/167 ps, +20 ps 184/184 ps, -20 ps 2147/156 ps | fail | 2de17ad | 99 |
| ss_cold | cpump | bench/cpump.py (DC sweep, preset, climb) | up/dn 213/211 uA at 0.9 V, worst mismatch 1.75% at 0.60 V, idle power 409 uW, preset to 0.1 V 10.3 ns, climb from the preset to 0.348 V in 24 cycles, least share of ip x error 0.46 | pass | 2de17ad | 6 |
| ss_cold | cfilt | bench/cpump.py (node decks) | one unit 164.7 fF at 10 MHz, C1/C2 with 4 and 1 units 1.92/1.95/1.83 at vc 0.5/0.9/1.3 V | pass | 2de17ad | 3 |
| ss_cold | bias | bench/bias.py | ip1/ip2 3.70/3.70 uA with wide low and 7.37/7.37 uA with wide high, imon 3.69 uA, own power 18 uW, start-up on 0.1 and 10 us ramps reaches the operating point | pass | e32af41 | 9 |
| ss_cold | div8 | bench/div8.py | divides by 8 in 9 of 9 runs (300 to 700 MHz, 4 start states), duty 49.1 to 49.6%, power 37 uW at 500 MHz | pass | 876acc6 | 26 |
| ss_cold | wincmp | bench/wincmp.py (equal sweeps, cases) | mlo/mhi 0.475/1.237 V, mcen 1.047 V, v1lo/v1hi 0.379/1.330 V, held cases 13 of 17 right | fail | 60b742c | 262 |
| ss_cold | lksamp | bench/lksamp.py | early/late edges -99/+84 ps, rng edge -4 ps, power 112 uW | pass | 876acc6 | 31 |
| ss_cold | clkmon | bench/clkmon.py | trip 35.6/25.5/18.6 ns at 3.5/5/7 uA, ramp peak while running 72 mV | pass | 876acc6 | 6 |
| ss_cold | outbuf | bench/outbuf.sp | clk_out duty 49.21% (line end 48.02%, shift +1.19%), delay 241 ps, power 188 uW | pass | 622d0a7 | 3 |
| ss_cold | path | bench/duty.py | clk_out duty 50.33% at the 500 MHz lock point (band 0, 0.669 V) | pass | a906c6b | 54 |
| ff_hot | clkrx | bench/clkrx.sp | ref duty 50.09/50.09/50.09% at common mode 0.6/0.9/1.2 V, power 353 uW | pass | c8a9db2 | 15 |
| ff_hot | dcell | bench/tuning.py | f_low 318.3 MHz, f_high 843.3 MHz, overlap 59.9%, band step 0.36 V, cell delay 148.2 to 392.7 ps | pass | a906c6b | 85 |
| ff_hot | tapmatch | bench/tuning.py (delay table) | inverter minus gate path, 400 MHz: -13.4 ps (band 5, 1.02 V), 500 MHz: -9.3 ps (band 3, 0.90 V), 600 MHz: -2.7 ps (band 1, 0.99 V) | fail | a906c6b | 0 |
| ff_hot | pfd | bench/pfd.py (reduced transfer, arm, two races) | up/dn at zero error 137/140 ps, net -1.50 fC, gain -0.228 fC/ps, race first/steady dn +0 ps 142/140 ps, +20 ps 155/155 ps, -20 ps 2116/131 ps | pass | 2de17ad | 99 |
| ff_hot | cpump | bench/cpump.py (DC sweep, preset, climb) | up/dn 229/228 uA at 0.9 V, worst mismatch 1.56% at 0.40 V, idle power 449 uW, preset to 0.1 V 14.7 ns, climb from the preset to 0.350 V in 24 cycles, least share of ip x error 0.36 | pass | 2de17ad | 6 |
| ff_hot | cfilt | bench/cpump.py (node decks) | one unit 125.7 fF at 10 MHz, C1/C2 with 4 and 1 units 1.85/1.79/1.71 at vc 0.5/0.9/1.3 V | pass | 2de17ad | 3 |
| ff_hot | bias | bench/bias.py | ip1/ip2 6.07/6.07 uA with wide low and 12.08/12.08 uA with wide high, imon 6.04 uA, own power 27 uW, start-up on 0.1 and 10 us ramps reaches the operating point | pass | e32af41 | 10 |
| ff_hot | div8 | bench/div8.py | divides by 8 in 9 of 9 runs (300 to 700 MHz, 4 start states), duty 49.5 to 49.8%, power 40 uW at 500 MHz | pass | 876acc6 | 29 |
| ff_hot | wincmp | bench/wincmp.py (equal sweeps, cases) | mlo/mhi 0.472/1.237 V, mcen 1.047 V, v1lo/v1hi 0.378/1.330 V, held cases 17 of 17 right | pass | 60b742c | 276 |
| ff_hot | lksamp | bench/lksamp.py | early/late edges -59/+59 ps, rng edge -9 ps, power 127 uW | pass | 876acc6 | 37 |
| ff_hot | clkmon | bench/clkmon.py | trip 27.5/19.4/14.0 ns at 3.5/5/7 uA, ramp peak while running 91 mV | pass | 876acc6 | 8 |
| ff_hot | outbuf | bench/outbuf.sp | clk_out duty 50.47% (line end 49.38%, shift +1.09%), delay 175 ps, power 194 uW | pass | 622d0a7 | 4 |
| ff_hot | path | bench/duty.py | clk_out duty 50.86% at the 500 MHz lock point (band 3, 0.897 V) | pass | a906c6b | 48 |
| ss_rclow | clkrx | bench/clkrx.sp | ref duty 49.97/49.97/49.97% at common mode 0.6/0.9/1.2 V, power 279 uW | pass | c8a9db2 | 17 |
| ss_rclow | dcell | bench/tuning.py | f_low 241.7 MHz, f_high 636.5 MHz, overlap 59.2%, band step 0.36 V, cell delay 196.4 to 517.2 ps | pass | a906c6b | 74 |
| ss_rclow | tapmatch | bench/tuning.py (delay table) | inverter minus gate path, 400 MHz: -8.7 ps (band 2, 1.03 V), 500 MHz: -1.5 ps (band 0, 1.04 V), 600 MHz: -5.6 ps (band 0, 0.57 V) | pass | a906c6b | 0 |
| ss_rclow | pfd | bench/pfd.py (reduced transfer, arm, two races) | up/dn at zero error 176/178 ps, net -1.44 fC, gain -0.237 fC/ps, race first/steady dn +0 ps 181/178 ps, +20 ps 195/194 ps, -20 ps 2157/167 ps | pass | 2de17ad | 104 |
| ss_rclow | cpump | bench/cpump.py (DC sweep, preset, climb) | up/dn 224/2605 uA at 0.9 V, worst mismatch 175.81% at 1.40 V, idle power 436 uW, preset to 0.1 V 17.8 ns, climb from the preset to 0.336 V in 24 cycles, least share of ip x error 0.05 | fail | 2de17ad | 6 |
| ss_rclow | cfilt | bench/cpump.py (node decks) | one unit 125.7 fF at 10 MHz, C1/C2 with 4 and 1 units 1.83/1.79/1.69 at vc 0.5/0.9/1.3 V | pass | 2de17ad | 3 |
| ss_rclow | bias | bench/bias.py | ip1/ip2 4.84/4.84 uA with wide low and 9.63/9.63 uA with wide high, imon 4.81 uA, own power 22 uW, start-up on 0.1 and 10 us ramps reaches the operating point | pass | e32af41 | 10 |
| ss_rclow | div8 | bench/div8.py | divides by 8 in 9 of 9 runs (300 to 700 MHz, 4 start states), duty 49.2 to 49.6%, power 39 uW at 500 MHz | pass | 876acc6 | 36 |
| ss_rclow | wincmp | bench/wincmp.py (equal sweeps, cases) | mlo/mhi 0.475/1.237 V, mcen 1.047 V, v1lo/v1hi 0.378/1.333 V, held cases 17 of 17 right | pass | 60b742c | 289 |
| ss_rclow | lksamp | bench/lksamp.py | early/late edges -111/+71 ps, rng edge -1 ps, power 123 uW | pass | 876acc6 | 43 |
| ss_rclow | clkmon | bench/clkmon.py | trip 29.4/20.9/15.2 ns at 3.5/5/7 uA, ramp peak while running 92 mV | pass | 876acc6 | 8 |
| ss_rclow | outbuf | bench/outbuf.sp | clk_out duty 50.28% (line end 48.93%, shift +1.35%), delay 230 ps, power 192 uW | pass | 622d0a7 | 4 |
| ss_rclow | path | bench/duty.py | clk_out duty 50.67% at the 500 MHz lock point (band 0, 1.034 V) | pass | a906c6b | 47 |
| ff_rchigh | clkrx | bench/clkrx.sp | ref duty 49.93/49.93/49.93% at common mode 0.6/0.9/1.2 V, power 399 uW | pass | c8a9db2 | 15 |
| ff_rchigh | dcell | bench/tuning.py | f_low 298.9 MHz, f_high 932.5 MHz, overlap 42.4%, band step 0.55 V, cell delay 134.0 to 418.2 ps | pass | a906c6b | 82 |
| ff_rchigh | tapmatch | bench/tuning.py (delay table) | inverter minus gate path, 400 MHz: +10.4 ps (band 5, 0.74 V), 500 MHz: +11.5 ps (band 3, 0.81 V), 600 MHz: +11.8 ps (band 1, 1.14 V) | fail | a906c6b | 0 |
| ff_rchigh | pfd | bench/pfd.py (reduced transfer, arm, two races) | up/dn at zero error 102/107 ps, net -1.17 fC, gain -0.230 fC/ps, race first/steady dn +0 ps 109/107 ps, +20 ps 123/125 ps, -20 ps 2086/100 ps | pass | 2de17ad | 104 |
| ff_rchigh | cpump | bench/cpump.py (DC sweep, preset, climb) | up/dn 224/223 uA at 0.9 V, worst mismatch 1.09% at 0.40 V, idle power 479 uW, preset to 0.1 V 7.2 ns, climb from the preset to 0.360 V in 24 cycles, least share of ip x error 0.54 | pass | 2de17ad | 6 |
| ff_rchigh | cfilt | bench/cpump.py (node decks) | one unit 164.7 fF at 10 MHz, C1/C2 with 4 and 1 units 1.96/1.92/1.91 at vc 0.5/0.9/1.3 V | pass | 2de17ad | 3 |
| ff_rchigh | bias | bench/bias.py | ip1/ip2 4.51/4.51 uA with wide low and 8.99/8.99 uA with wide high, imon 4.49 uA, own power 24 uW, start-up on 0.1 and 10 us ramps reaches the operating point | pass | e32af41 | 9 |
| ff_rchigh | div8 | bench/div8.py | divides by 8 in 9 of 9 runs (300 to 700 MHz, 4 start states), duty 49.5 to 49.8%, power 45 uW at 500 MHz | pass | 876acc6 | 34 |
| ff_rchigh | wincmp | bench/wincmp.py (equal sweeps, cases) | mlo/mhi 0.523/1.369 V, mcen 1.157 V, v1lo/v1hi 0.420/1.472 V, held cases 17 of 17 right | pass | 60b742c | 358 |
| ff_rchigh | lksamp | bench/lksamp.py | early/late edges -44/+54 ps, rng edge -5 ps, power 141 uW | pass | 876acc6 | 40 |
| ff_rchigh | clkmon | bench/clkmon.py | trip 35.3/24.9/17.9 ns at 3.5/5/7 uA, ramp peak while running 70 mV | pass | 876acc6 | 8 |
| ff_rchigh | outbuf | bench/outbuf.sp | clk_out duty 50.23% (line end 48.87%, shift +1.36%), delay 143 ps, power 230 uW | pass | 622d0a7 | 4 |
| ff_rchigh | path | bench/duty.py | clk_out duty 50.98% at the 500 MHz lock point (band 3, 0.808 V) | pass | a906c6b | 51 |

CPU time of the rows above: 43.0 min, one ngspice process at a time.

Failed rows:

- ss_cold, dcell: f_high 560.5 MHz, below 600
- ss_cold, pfd: race at +0 ps: up, dn wrong
- ss_cold, wincmp: held case vc1 1.80 V, vc2 0.00 V (scaled): mhi mcen mlo v1hi v1lo v2hi v2lo 1001001, expected 0001001; held case vc1 0.00 V, vc2 1.80 V (scaled): mhi mcen mlo v1hi v1lo v2hi v2lo 1000110, expected 0000110; held case vc1 1.35 V, vc2 0.70 V (scaled): mhi mcen mlo v1hi v1lo v2hi v2lo 0100000, expected 0000000; held case vc1 0.70 V, vc2 1.35 V (scaled): mhi mcen mlo v1hi v1lo v2hi v2lo 0100000, expected 0000000
- ff_hot, tapmatch: inverter against gate -9.3 ps at 500 MHz, beyond 8 ps
- ss_rclow, cpump: up/down mismatch 175.81% at vc 1.40 V, above 5%
- ff_rchigh, tapmatch: inverter against gate +11.5 ps at 500 MHz, beyond 8 ps
<!-- end of crossings table -->

## What failed

### Receiver at ss_cold and ff_hot (mended)

With the receiver of commit 622d0a7 ref stayed at 1.71 V at ss_cold: the amplifier outputs swung only
from -0.06 to 0.70 V, so the latch never flipped, and the receive path of the duty bench failed there
too. At ff_hot the receiver worked, but the bench measured rising edges that did not fit in its run.
The receiver was rebuilt (commit c8a9db2, the note on the receiver at the slow-cold crossing) and its
bench now counts edges from 24 ns. Both rows and the receive path now pass at every crossing (ref duty
49.89 to 50.09%).

### Line range at ss_cold

With the PMOS accumulation varactors of commit 622d0a7 the tuning bench gave f_high 583.3 MHz at
ss_cold on the schematic, below the 600 MHz row. On the extracted line of commit a906c6b it gives
560.5 MHz. Band 0 at vc 0.4 V delays 223.0 ps a cell, where 600 MHz needs 208.3 ps. The earlier NMOS
varactors (commit a011a6f) gave 687.5 MHz at the same crossing on the schematic. f_low, the overlap and
the band step pass at every crossing. The rows of the line (dcell), tapmatch and the receive path were
run again on the extracted line; the other blocks' rows predate it.

With the lvt delay cell of commit 5c4b93d (note on the lvt delay cell) the line gives 626.7 MHz at
ss_cold, so the 600 MHz row holds there, but the project's 630 MHz margin row does not. The dcell,
tapmatch and path rows of that line were run at the four crossings (`python3 bench/crossings.py
--block dcell --block tapmatch --block path`). The table above was not rewritten, because the run
folder held no rows of the other blocks. The new rows are:

| Crossing | dcell | tapmatch at 500 MHz | path |
|---|---|---|---|
| ss_cold | f_low 184.4 MHz, f_high 626.7 MHz, overlap 25.9%, band step 0.72 V, pass | -1.6 ps, pass | 50.45%, pass |
| ff_hot | f_low 338.3 MHz, f_high 948.5 MHz, overlap 49.1%, band step 0.45 V, pass | -9.6 ps, fail | 50.61%, pass |
| ss_rclow | f_low 247.2 MHz, f_high 693.5 MHz, overlap 45.7%, band step 0.49 V, pass | +0.9 ps, pass | 50.72%, pass |
| ff_rchigh | f_low 311.0 MHz, f_high 1053.2 MHz, overlap 25.3%, band step 0.72 V, pass | +6.8 ps, pass | 50.72%, pass |

### Midpoint inverter against transmission gate

On the extracted line the inverter path is 11.5 ps slower than the gate path at the 500 MHz lock point
at ff_rchigh (band 3, 0.81 V) and 9.3 ps faster at ff_hot (band 3, 0.90 V), both against the 8 ps
budget. On the schematic the figures were +12.1 ps at ff_rchigh and -6.0 ps at ff_hot. At 400 and
600 MHz the difference reaches -13.4 to +11.8 ps at several crossings. These are printed and not judged.

With the tapmatch of the note on the midpoint inverter and the lvt line, the difference at 500 MHz is
-1.6, -9.6, +0.9 and +6.8 ps at ss_cold, ff_hot, ss_rclow and ff_rchigh. ff_rchigh now passes, and
ff_hot still misses by 1.6 ps.

### Receive path at ff_rchigh (passes now)

With the receiver of commit 622d0a7 the operating point of the duty bench at ff_rchigh printed a
singular matrix at xrx.ip during source stepping, which sim/spice.py takes as fatal. With the receiver of
commit c8a9db2 the stepping completes without it, and the path gives 50.85%.

### Detector at ss_cold

With the arm latch of commit 0f80c18 and the pump of commit 2de17ad the detector bench runs at every
crossing. At ss_cold the race case at zero lag counts the reference edge late: the first dn pulse is
261 ps against a steady 167 ps, so the latch's decision point lies after the feedback edge there. The
cases at 20 ps and -20 ps pass, and so does every case at the other crossings.

With the pump of commit 8f65ab1 the same bench could not run at three crossings. At ss_cold and ff_hot
the operating point met a singular matrix at node xcp.ccz during gmin stepping, which sim/spice.py treats
as fatal although the stepping then completed. At ss_rclow every transient stopped with "timestep too
small", while the same deck with the pump replaced by 5 fF on up and dn ran to the end. Commit 2de17ad
cleared both.

### Pump DC sweep at ss_rclow (mended)

With the pump of commit 2de17ad the DC sweep of bench/cpump.py at ss_rclow gave a down current of 1.6 to
2.7 mA over the whole sweep, against an up current of 224 µA at 0.9 V, so the mismatch row read 176%.
The solver had landed on a state with the matching amplifier's vc input at about 2 MV, where the kit's
xhigh_po model of the tie resistor turns negative. No supply ramp and no other sweep of the pump reaches
it. The tie resistors are now high_po units, and with the pump of commit 37dbc2a the row gives 224/223 µA
at 0.9 V and 1.92% (the note on the pump's second DC state). The table above still holds the row of
commit 2de17ad until it is written again.

### Window comparator at ss_cold

With the centring comparator of commit 60b742c, every trip point of the equal-input sweeps lies within
50 mV of its tap at every crossing, but four held cases fail at ss_cold (outputs in the order mhi, mcen,
mlo, v1hi, v1lo, v2hi, v2lo, inputs at 1.8 V scaled by 0.95):

| vc1, vc2 | Got | Expected |
|---|---|---|
| 1.80, 0.00 V | 1001001 | 0001001 |
| 0.00, 1.80 V | 1000110 | 0000110 |
| 1.35, 0.70 V | 0100000 | 0000000 |
| 0.70, 1.35 V | 0100000 | 0000000 |

With one input at each rail, mhi is not cleared by the single-input flags. With the inputs 0.65 V apart
and their mean 0.974 V, 71 mV below the centring threshold (1.045 V), mcen is set. The mean comparators therefore
lose their linearity for split inputs in the cold. The same cases pass at the other crossings.

## Benches at a crossing

tuning.py and duty.py take the crossing through SIGNOFF_CORNER and run_header(), with their folder from
SIGNOFF_DIR. The other block benches take the corner as --corner and do not read SIGNOFF_CORNER:

- bias.py, pfd.py and cpump.py accept a crossing on the command line. bias.py writes to a fixed folder
  (build/pump/bias), and pfd.py and cpump.py to one under SIGNOFF_DIR. crossings.py calls the benches'
  own functions with a folder in build/crossings.
- div8.py, clkmon.py, lksamp.py and wincmp.py accept only tt, ss_hot and ff_cold on the command line,
  and run two ngspice processes by default. A crossing needs their choice lists widened to
  spice.corners(). Until then crossings.py calls their run functions with the crossing, one at a time,
  with their folder pointed at build/crossings.
- The plain decks of bench/ (clkrx.sp, outbuf.sp, bias.sp, cpump_dc.sp, cpump_preset.sp,
  cpump_climb.sp, lksamp.sp and wincmp.sp) include header.spice from the folder they run in. The bench
  or crossings.py writes the crossing's header there and runs the deck where it lies in bench/, because
  its cell includes are relative to it.

crossings.py checks that every deck a bench wrote, and every header.spice a plain deck read, carries the
crossing's header.
