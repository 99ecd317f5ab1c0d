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
| pfd | bench/pfd.py with its pump: errors of 0, ±10, ±20 and ±100 ps at 500 MHz, the arm case, and the race cases at 0 and 20 ps (feedback edge first) and -20 ps (reference edge first) | charge monotonic in the error, gain within ±10 ps at least half the overall gain, pulses on both outputs at zero error, no pulse before arm and dn first, each race case as race_verdict (sim/pfd.py) judges it against its 160 ps reference case |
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
| ss_cold | clkrx | bench/clkrx.sp | ref duty 50.05/50.05/50.05% at common mode 0.6/0.9/1.2 V, power 284 uW | pass | 5c4b93d | 26 |
| ss_cold | dcell | bench/tuning.py | f_low 184.4 MHz, f_high 626.7 MHz, overlap 25.9%, band step 0.72 V, cell delay 199.5 to 677.7 ps | pass | e6971d4 | 117 |
| ss_cold | tapmatch | bench/tuning.py (delay table) | inverter minus gate path, 400 MHz: -9.7 ps (band 1, 1.14 V), 500 MHz: -1.6 ps (band 0, 0.98 V), 600 MHz: -5.0 ps (band 0, 0.51 V) | pass | e6971d4 | 0 |
| ss_cold | pfd | bench/pfd.py (reduced transfer, arm, two races) | up/dn at zero error 160/167 ps, net -0.60 fC, gain -0.236 fC/ps, race first/steady dn +0 ps 170/167 ps, +20 ps 185/184 ps, -20 ps 2146/156 ps | pass | 13693b6 | 179 |
| ss_cold | cpump | bench/cpump.py (DC sweep, preset, climb) | up/dn 213/212 uA at 0.9 V, worst mismatch 1.80% at 0.60 V, idle power 413 uW, preset to 0.1 V 10.5 ns, climb from the preset to 0.338 V in 24 cycles, least share of ip x error 0.43 | pass | 6727407 | 8 |
| ss_cold | cfilt | bench/cpump.py (node decks) | one unit 164.7 fF at 10 MHz, C1/C2 with 4 and 1 units 2.04/2.14/1.93 at vc 0.5/0.9/1.3 V | pass | 94bfe1f | 4 |
| ss_cold | bias | bench/bias.py | ip1/ip2 3.70/3.70 uA with wide low and 7.37/7.37 uA with wide high, imon 3.69 uA, own power 18 uW, start-up on 0.1 and 10 us ramps reaches the operating point | pass | e32af41 | 12 |
| ss_cold | div8 | bench/div8.py | divides by 8 in 9 of 9 runs (300 to 700 MHz, 4 start states), duty 49.1 to 49.6%, power 37 uW at 500 MHz | pass | 876acc6 | 39 |
| ss_cold | wincmp | bench/wincmp.py (equal sweeps, cases) | mlo/mhi 0.475/1.237 V, mcen 1.047 V, v1lo/v1hi 0.379/1.333 V, held cases 17 of 17 right | pass | 8f2b243 | 497 |
| ss_cold | lksamp | bench/lksamp.py | early/late edges -99/+84 ps, rng edge -4 ps, power 112 uW | pass | 876acc6 | 50 |
| ss_cold | clkmon | bench/clkmon.py | trip 35.6/25.5/18.6 ns at 3.5/5/7 uA, ramp peak while running 72 mV | pass | 876acc6 | 9 |
| ss_cold | outbuf | bench/outbuf.sp | clk_out duty 49.16% (line end 47.39%, shift +1.77%), delay 219 ps, power 189 uW | pass | e6971d4 | 4 |
| ss_cold | path | bench/duty.py | clk_out duty 50.45% at the 500 MHz lock point (band 0, 0.984 V) | pass | e6971d4 | 76 |
| ff_hot | clkrx | bench/clkrx.sp | ref duty 50.05/50.05/50.05% at common mode 0.6/0.9/1.2 V, power 351 uW | pass | 5c4b93d | 26 |
| ff_hot | dcell | bench/tuning.py | f_low 338.3 MHz, f_high 948.5 MHz, overlap 49.1%, band step 0.45 V, cell delay 131.8 to 369.5 ps | pass | e6971d4 | 107 |
| ff_hot | tapmatch | bench/tuning.py (delay table) | inverter minus gate path, 400 MHz: -11.2 ps (band 6, 0.94 V), 500 MHz: -9.6 ps (band 4, 0.79 V), 600 MHz: -0.4 ps (band 2, 1.00 V) | fail | e6971d4 | 0 |
| ff_hot | pfd | bench/pfd.py (reduced transfer, arm, two races) | up/dn at zero error 137/140 ps, net -1.56 fC, gain -0.229 fC/ps, race first/steady dn +0 ps 142/140 ps, +20 ps 155/155 ps, -20 ps 2115/131 ps | pass | 13693b6 | 153 |
| ff_hot | cpump | bench/cpump.py (DC sweep, preset, climb) | up/dn 229/228 uA at 0.9 V, worst mismatch 1.49% at 0.40 V, idle power 454 uW, preset to 0.1 V 15.1 ns, climb from the preset to 0.345 V in 24 cycles, least share of ip x error 0.36 | pass | 6727407 | 8 |
| ff_hot | cfilt | bench/cpump.py (node decks) | one unit 125.7 fF at 10 MHz, C1/C2 with 4 and 1 units 1.96/1.93/1.82 at vc 0.5/0.9/1.3 V | pass | 94bfe1f | 5 |
| ff_hot | bias | bench/bias.py | ip1/ip2 6.07/6.07 uA with wide low and 12.08/12.08 uA with wide high, imon 6.04 uA, own power 27 uW, start-up on 0.1 and 10 us ramps reaches the operating point | pass | e32af41 | 15 |
| ff_hot | div8 | bench/div8.py | divides by 8 in 9 of 9 runs (300 to 700 MHz, 4 start states), duty 49.5 to 49.8%, power 40 uW at 500 MHz | pass | 876acc6 | 44 |
| ff_hot | wincmp | bench/wincmp.py (equal sweeps, cases) | mlo/mhi 0.473/1.237 V, mcen 1.047 V, v1lo/v1hi 0.379/1.334 V, held cases 17 of 17 right | pass | 8f2b243 | 475 |
| ff_hot | lksamp | bench/lksamp.py | early/late edges -59/+59 ps, rng edge -9 ps, power 127 uW | pass | 876acc6 | 53 |
| ff_hot | clkmon | bench/clkmon.py | trip 27.5/19.4/14.0 ns at 3.5/5/7 uA, ramp peak while running 91 mV | pass | 876acc6 | 10 |
| ff_hot | outbuf | bench/outbuf.sp | clk_out duty 50.53% (line end 49.15%, shift +1.37%), delay 164 ps, power 194 uW | pass | e6971d4 | 5 |
| ff_hot | path | bench/duty.py | clk_out duty 50.61% at the 500 MHz lock point (band 4, 0.780 V) | pass | e6971d4 | 73 |
| ss_rclow | clkrx | bench/clkrx.sp | ref duty 49.93/49.93/49.93% at common mode 0.6/0.9/1.2 V, power 278 uW | pass | 5c4b93d | 27 |
| ss_rclow | dcell | bench/tuning.py | f_low 247.2 MHz, f_high 693.5 MHz, overlap 45.7%, band step 0.49 V, cell delay 180.2 to 505.6 ps | pass | e6971d4 | 121 |
| ss_rclow | tapmatch | bench/tuning.py (delay table) | inverter minus gate path, 400 MHz: -7.1 ps (band 3, 0.93 V), 500 MHz: +0.9 ps (band 1, 0.99 V), 600 MHz: +0.3 ps (band 0, 0.83 V) | pass | e6971d4 | 0 |
| ss_rclow | pfd | bench/pfd.py (reduced transfer, arm, two races) | up/dn at zero error 176/178 ps, net -0.98 fC, gain -0.241 fC/ps, race first/steady dn +0 ps 182/178 ps, +20 ps 196/194 ps, -20 ps 2156/167 ps | pass | 13693b6 | 191 |
| ss_rclow | cpump | bench/cpump.py (DC sweep, preset, climb) | up/dn 224/223 uA at 0.9 V, worst mismatch 1.92% at 0.40 V, idle power 440 uW, preset to 0.1 V 18.2 ns, climb from the preset to 0.330 V in 24 cycles, least share of ip x error 0.30 | pass | 6727407 | 10 |
| ss_rclow | cfilt | bench/cpump.py (node decks) | one unit 125.7 fF at 10 MHz, C1/C2 with 4 and 1 units 1.95/1.89/1.78 at vc 0.5/0.9/1.3 V | pass | 94bfe1f | 5 |
| ss_rclow | bias | bench/bias.py | ip1/ip2 4.84/4.84 uA with wide low and 9.63/9.63 uA with wide high, imon 4.81 uA, own power 22 uW, start-up on 0.1 and 10 us ramps reaches the operating point | pass | e32af41 | 14 |
| ss_rclow | div8 | bench/div8.py | divides by 8 in 9 of 9 runs (300 to 700 MHz, 4 start states), duty 49.2 to 49.6%, power 39 uW at 500 MHz | pass | 876acc6 | 44 |
| ss_rclow | wincmp | bench/wincmp.py (equal sweeps, cases) | mlo/mhi 0.472/1.237 V, mcen 1.047 V, v1lo/v1hi 0.378/1.333 V, held cases 17 of 17 right | pass | 8f2b243 | 438 |
| ss_rclow | lksamp | bench/lksamp.py | early/late edges -111/+71 ps, rng edge -1 ps, power 123 uW | pass | 876acc6 | 48 |
| ss_rclow | clkmon | bench/clkmon.py | trip 29.4/20.9/15.2 ns at 3.5/5/7 uA, ramp peak while running 92 mV | pass | 876acc6 | 11 |
| ss_rclow | outbuf | bench/outbuf.sp | clk_out duty 50.42% (line end 48.67%, shift +1.75%), delay 214 ps, power 192 uW | pass | e6971d4 | 4 |
| ss_rclow | path | bench/duty.py | clk_out duty 50.72% at the 500 MHz lock point (band 1, 0.986 V) | pass | e6971d4 | 66 |
| ff_rchigh | clkrx | bench/clkrx.sp | ref duty 49.90/49.90/49.90% at common mode 0.6/0.9/1.2 V, power 397 uW | pass | 5c4b93d | 23 |
| ff_rchigh | dcell | bench/tuning.py | f_low 311.0 MHz, f_high 1053.2 MHz, overlap 25.3%, band step 0.72 V, cell delay 118.7 to 401.9 ps | pass | e6971d4 | 129 |
| ff_rchigh | tapmatch | bench/tuning.py (delay table) | inverter minus gate path, 400 MHz: +7.2 ps (band 5, 0.99 V), 500 MHz: +6.8 ps (band 3, 1.17 V), 600 MHz: +8.4 ps (band 2, 1.00 V) | pass | e6971d4 | 0 |
| ff_rchigh | pfd | bench/pfd.py (reduced transfer, arm, two races) | up/dn at zero error 102/107 ps, net -1.00 fC, gain -0.232 fC/ps, race first/steady dn +0 ps 109/107 ps, +20 ps 123/125 ps, -20 ps 2086/100 ps | pass | 13693b6 | 176 |
| ff_rchigh | cpump | bench/cpump.py (DC sweep, preset, climb) | up/dn 224/223 uA at 0.9 V, worst mismatch 1.09% at 0.40 V, idle power 484 uW, preset to 0.1 V 7.4 ns, climb from the preset to 0.349 V in 24 cycles, least share of ip x error 0.52 | pass | 6727407 | 10 |
| ff_rchigh | cfilt | bench/cpump.py (node decks) | one unit 164.7 fF at 10 MHz, C1/C2 with 4 and 1 units 2.09/2.06/2.05 at vc 0.5/0.9/1.3 V | pass | 94bfe1f | 5 |
| ff_rchigh | bias | bench/bias.py | ip1/ip2 4.51/4.51 uA with wide low and 8.99/8.99 uA with wide high, imon 4.49 uA, own power 24 uW, start-up on 0.1 and 10 us ramps reaches the operating point | pass | e32af41 | 13 |
| ff_rchigh | div8 | bench/div8.py | divides by 8 in 9 of 9 runs (300 to 700 MHz, 4 start states), duty 49.5 to 49.8%, power 45 uW at 500 MHz | pass | 876acc6 | 44 |
| ff_rchigh | wincmp | bench/wincmp.py (equal sweeps, cases) | mlo/mhi 0.524/1.369 V, mcen 1.158 V, v1lo/v1hi 0.420/1.472 V, held cases 17 of 17 right | pass | 8f2b243 | 554 |
| ff_rchigh | lksamp | bench/lksamp.py | early/late edges -44/+54 ps, rng edge -5 ps, power 141 uW | pass | 876acc6 | 59 |
| ff_rchigh | clkmon | bench/clkmon.py | trip 35.3/24.9/17.9 ns at 3.5/5/7 uA, ramp peak while running 70 mV | pass | 876acc6 | 10 |
| ff_rchigh | outbuf | bench/outbuf.sp | clk_out duty 50.14% (line end 48.57%, shift +1.57%), delay 133 ps, power 231 uW | pass | e6971d4 | 5 |
| ff_rchigh | path | bench/duty.py | clk_out duty 50.72% at the 500 MHz lock point (band 3, 1.168 V) | pass | e6971d4 | 71 |

CPU time of the rows above: 67.9 min, one ngspice process at a time.

Failed rows:

- ff_hot, tapmatch: inverter against gate -9.6 ps at 500 MHz, beyond 8 ps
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
  (build/pump/bias), and pfd.py and cpump.py to one under SIGNOFF_DIR. crossings.py calls the block
  functions that these benches share from sim/ (sim/bias.py, sim/pfd.py, sim/pump.py) with a folder in
  build/crossings.
- div8.py, clkmon.py, lksamp.py and wincmp.py accept only tt, ss_hot and ff_cold on the command line,
  and run two ngspice processes by default. A crossing needs their choice lists widened to
  spice.corners(). Until then crossings.py calls their run functions in sim/ (sim/div8.py, sim/clkmon.py,
  sim/lksamp.py, sim/wincmp.py) with the crossing, one at a time, and passes each its folder in
  build/crossings.
- The plain decks of bench/ (clkrx.sp, outbuf.sp, bias.sp, cpump_dc.sp, cpump_preset.sp,
  cpump_climb.sp, lksamp.sp and wincmp.sp) include header.spice from the folder they run in. The bench
  or crossings.py writes the crossing's header there and runs the deck where it lies in bench/, because
  its cell includes are relative to it.

crossings.py checks that every deck a bench wrote, and every header.spice a plain deck read, carries the
crossing's header.
