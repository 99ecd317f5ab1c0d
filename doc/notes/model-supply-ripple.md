# Supply ripple below fn: model against transistors

The supply-jitter row is the model's figure for 20 mV peak-to-peak at 2 MHz on vddl. At 2 MHz loop one corrects the first half's share of the ripple at only 20 dB per decade below WN1, so the figure goes almost as 1/WN1 and depends on the loop's small-signal behaviour as much as on the line's supply sensitivity. The transistor figures in the design review (finding S9) were 6.1, 7.5 and 5.3 ps for the 2 MHz part of the pfd1 error at tt, ss_hot and ff_cold, against 3.45, 6.26 and 4.38 ps from the model's row.

## Testbench

bench/ripple_check.py (`make ripple-check`, outside CI) takes the closed-loop deck of bench/loop.py and replaces vddl's DC source with a sine. It now takes the corner and frequency as options, and the measured window by its start and length.

| Option | 10 MHz point (default) | 2 MHz point |
|---|---|---|
| `--settle` (cycles before the ripple) | 60 | 80, ripple from 164 ns |
| `--skip` | one ripple period | 60 ns |
| `--span` | four ripple periods | 500 ns, one ripple period |
| Reference cycles | 313 | 363 |

The 2 MHz point is `make ripple-check CORNER=tt RIPPLE_HZ=2e6 RIPPLE_OPTIONS="--settle 80 --skip 60e-9 --span 500e-9"`. Beside the peak-to-peak of the output offset over the window, the bench fits the mean, a straight line and the first three harmonics of the ripple to the offsets of the window and prints the peak-to-peak of the fundamental, for transistors and for the model's run from the same window. The straight line takes up what is left of the loop's settling, which would otherwise leak into the fundamental of a window one period long. The bench also prints the model's row figure (four periods after the first).

## Transistor point at tt

`make ripple-check CORNER=tt RIPPLE_HZ=2e6 RIPPLE_OPTIONS="--settle 80 --skip 60e-9 --span 500e-9"`, cells, top and fits of commit f6b1de5, extracted line, every other block as its schematic. ngspice took 1,956 s of CPU for 363 reference cycles (5.39 s a cycle). The model column was measured again from the same run with `--reuse --fit build/smallsignal/tt/fit.json`, the committed tt fit with the dummy tables (`bench/smallsignal.py --corner tt --dummy`).

| Figure, 224 to 724 ns | Transistors | Model, dummy follower | Model, committed fit |
|---|---|---|---|
| 2 MHz part, peak to peak | 6.18 ps | 5.34 ps (-13.6%) | 5.27 ps |
| Phase of the 2 MHz part to the ripple | -101 deg | -99 deg | -100 deg |
| Mean offset | -6.38 ps | -7.18 ps | -7.18 ps |
| Residual after the fit, peak to peak | 1.73 ps | 0.15 ps | 0.13 ps |
| Output offset, peak to peak | 7.49 ps | 5.41 ps | 5.31 ps |

The committed fit has the fitted lag, which the model of commit 5359b4b no longer reads, so its column is the held table alone. The transistor figure agrees with the design review's 6.1 ps. The transistor residual is the clk_div-rate disturbance described in the note on supply ripple on transistors (wincmp's comparators kicking both nodes), which the model does not carry. It adds about 1.3 ps to the peak-to-peak.

The 2 MHz points at ss_hot and ff_cold were not run on transistors here, for lack of CPU time before the other runs. The table below compares the model with the design review's figures there.

## Model figures

Model only, committed fits of commit f6b1de5. "Dummy follower" is the model of commit 5359b4b on the same fits with each pump's dummy tables from `model.fit.pump_step` at the corner and the release refitted from the stored climb (`bench/smallsignal.py --dummy`).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Row, fitted lag | 3.45 ps | 5.95 ps | 4.09 ps |
| Row, dummy follower | 5.41 ps | 5.74 ps | 4.83 ps |
| 2 MHz fundamental, dummy follower | 5.34 ps | 5.67 ps | 4.81 ps |
| Transistors (design review) | 6.1 ps | 7.5 ps | 5.3 ps |
| 10 MHz row, fitted lag | 31.11 ps | 23.64 ps | 24.29 ps |
| 10 MHz row, dummy follower | 27.52 ps | 30.36 ps | 22.60 ps |

The path the model missed below fn was the pump's own. With the fitted lag the pump in lock changed its charge by slope·(vc - level), the level following vc with tau of 12 to 59 ns and the slope of either sign (-44 to +33 fC/V). With a negative slope, as for both pumps at tt, that takes slope·tau·Fref off the node's capacitance below about 3 MHz (1.3 pF of pump one's 0.93 pF at tt), and it held the 2 MHz figure at tt to 3.45 ps where the same fit without any lag gives 5.31 ps. The model with the dummy follower and no lag in lock (note on the small-signal rates) is within 14% of the transistors at tt (5.34 against 6.18 ps, run above) and within 9% of the design review's figure at ff_cold. At ss_hot it is 24% under them, and the model's small-signal WN1 and WN2 there are 18% and 35% above the transistors' (note on the small-signal rates), which accounts for most of it.

The 10 MHz point at tt, which the fitted lag matched within 1.2% (31.11 against 31.48 ps, note on supply ripple on transistors), now gives 27.52 ps, 12.6% under. The agreement at 10 MHz came with the lag.

## Other suspects

- Tapmatch. `sim.line.delay_table` at vddl nominal and 30 mV either side, at the lock band and lock vcs of each committed fit, gives the midpoint inverter path (mid falling to midb) and the gate path (out rising to outm):

| Corner | Inverter path | Gate path | Gate less inverter |
|---|---|---|---|
| tt | -85 ps/V | -133 ps/V | -48 ps/V |
| ss_hot | -160 ps/V | -163 ps/V | -3 ps/V |
| ff_cold | -123 ps/V | -154 ps/V | -31 ps/V |

Loop two holds the difference in its half, so the difference reaches pfd1 as a disturbance of the second half, against -982 ps/V of the first half's own delay at tt. It is 5% at most and was not added to the model. refr and outr pass equal pairs at the same moment, so their supply change cancels at pfd1.
- Ripple coupled onto the control nodes through the varactors. Each varactor's n-well sits on a switching node, so a change of vddl moves the charge on vc. It was not measured separately.

## Floor below 1 MHz

The model's sweep falls by only 4 from 1 MHz to 100 kHz at tt (2.73 to 0.67 ps) instead of 10. Below 1 MHz the loop follows the ripple almost at once, and vc1 moves by about 31 mV for each 10 mV of vddl to hold the line at one period. The pump's charge at zero error changes with vc (about -2.5 fC/V between 0.8 and 1.0 V at tt), so the static error moves with vc1 by about 9 ps/V, 0.3 ps for each 10 mV. With the pump table made flat in vc (every row and the leakage taken at the lock vc) the model gives 0.27 ps at 100 kHz, a tenth of the 1 MHz figure. The floor is therefore the pumps' vc-dependent offset, carried in from the held table. It is 0.67, 0.30 and 1.14 ps at tt, ss_hot and ff_cold with the dummy follower.
