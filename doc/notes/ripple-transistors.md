# Supply ripple on transistors

The supply-induced jitter row is the model's figure. The model takes the line's sensitivity to vddl from the line tables fitted at three supply voltages and the loop's response from the pump tables. We checked one point of the model's sweep on transistors: the locked loop at tt and 500 MHz in the lock setting, with a 20 mV peak-to-peak, 10 MHz sine on vddl. 10 MHz lies just above fn (8.84 MHz), where the loop passes most of the ripple, so the point tests the line's supply sensitivity and the loop's phase response together.

## Testbench

bench/ripple_check.py (`make ripple-check`, outside CI) takes the closed-loop deck of bench/loop.py and replaces vddl's DC source with a sine source.

- Band 2, from the search on the fit's line table, as the loop bench picks it.
- Presets open, both nodes started at 0.693 V, where the line is 60 ps short of the period (the start of `bench/loop.py --armed-short 60e-12`), both detectors armed at 4 ns, wide low throughout.
- 60 reference cycles to settle, then the sine from 124 ns, starting at zero phase, for five ripple periods to 626 ns.
- The offset of a cycle is the rising outr edge minus its refr edge, paired by count, minus one period. The figure is its peak-to-peak over ripple periods 2 to 5, as supply_jitter measures the model with its default of four periods after the first.
- The model's figure is `supply_jitter(fit, 500e6, 0.02, 10e6, setting="lock")` on model/fits/tt.json. The bench repeats the model's run to get its offsets and fails unless they give the same figure.

The run used the cells, top and fits of commit cd78e79 at tt, with the extracted line and every other block as its schematic. ngspice took 1,305 s of CPU on one thread for 313 reference cycles (4.17 s a cycle, 66,368 time points), beside the cold start.

## Results

| Figure, ripple periods 2 to 5 | Transistors | Model |
|---|---|---|
| Output offset, peak to peak | 31.48 ps | 31.11 ps |
| 10 MHz part of the offset, peak to peak | 30.14 ps | 30.56 ps |
| Phase of the 10 MHz part to the ripple | -114 deg | -106 deg |
| Mean offset | -6.50 ps | -6.90 ps |
| Residual after the 10 MHz part and the mean, peak to peak | 2.37 ps | 1.22 ps |

The 10 MHz part is a least-squares fit of a sine at the ripple frequency and a constant to the offsets of the same window, with its phase taken against the ripple's own sine. The model gives the figure 1.2% below transistors, the 10 MHz part within 1.4% and its phase within 8 degrees.

## Differences

- The transistor residual is larger because the cells add a disturbance at the clk_div rate. Its largest spectral line is at 62.5 MHz (about 1.3 ps peak to peak), the next at 20 MHz, the ripple's second harmonic. In the settled lock setting of the cold start both nodes step up once every clk_div period, about 0.3 ns after its falling edge (about 1 mV on vc1 and 2 to 3 mV on vc2, near 1 fC each). wincmp's comparators reset on that edge, and their input devices are the only clocked load on both nodes. The loop works the step off over the next cycles, and the pfd1 error swings by about 1.4 ps peak to peak at the clk_div rate. The model has no such kick.
- The transistor loop had not settled as far as the model's when the ripple started. Over the 16 cycles before it the offset moved by 4.8 ps peak to peak around -5.7 ps, while the model had run 400 edges from its start. The residual's p-p includes what was left of this.
- vddl also supplies tapmatch's restoring pairs on transistors, while the model ripples the two halves of the line only. refr and outr pass through equal pairs one period apart, so most of this cancels. We have not separated it, nor traced the 8 degrees of phase.

The 10 MHz point can be drawn on the model's sweep with `doc/plot_ripple.py --transistor 1e7=31.48`.

## 2 MHz at ss_hot and ff_cold

`make ripple-check CORNER=X RIPPLE_HZ=2e6 RIPPLE_OPTIONS="--settle 80 --skip 60e-9 --span 500e-9"` on
commit a94bc2f (the committed pump and fits), band and start as the loop bench picks them, the sine from
164 ns and the offsets measured from 224 ns to 724 ns. That window holds one ripple period after 60 ns
of settling, not the two whole periods after one of settling that the plan asks for, and no quiet run
was subtracted, so the peak-to-peak holds the clk_div-rate disturbance and any drift left. One
transistor run per corner, about 1,000 s of CPU each.

| Figure | ss_hot, transistors | ss_hot, model | ff_cold, transistors | ff_cold, model |
|---|---|---|---|---|
| Output offset, peak to peak | 9.11 ps | 5.44 ps | 8.36 ps | 3.33 ps |
| 2 MHz part, peak to peak | 7.05 ps | 5.39 ps | 7.35 ps | 3.36 ps |
| Phase of the 2 MHz part to the ripple | -101 deg | -91 deg | -122 deg | -100 deg |
| Residual after the 2 MHz part and the mean | 2.38 ps | 0.14 ps | 1.39 ps | 0.10 ps |

Both corners stay under the row's 10 ps on transistors, but the model's 2 MHz part is 24% (ss_hot) and
54% (ff_cold) under the transistors', against the 20% the plan holds it to. At ff_cold the kick bench
also puts the transistors' WN1 well under the model's (188%, the note on the small-signal rates), and
below fn the ripple that reaches the output scales with how slowly the loop follows, so the two misses
are likely one. The runs with a quiet deck beside them and two whole periods are still to do.

## 2 MHz at tt on the shared charge options

`make ripple-2mhz CORNER=tt` on commit d81fed4 (loop deck with chgtol 0.1 fC and KLU, committed tt fit): band 2, start 60 ps short at vc 0.985 V, 20 mV p-p 2 MHz on vddl from 44 ns to 1546 ns, a rippled and a quiet deck side by side, periods 2 and 3 measured. 14,022 s of CPU for both decks (9.07 s a reference cycle a deck), run on a machine shared with CI for part of the time.

| Figure | Transistors | Model |
|---|---|---|
| Rippled less quiet, peak to peak | 9.10 ps | |
| 2 MHz part of rippled less quiet | 8.71 ps | 7.47 ps (2 MHz part of the model's offsets) |
| Rippled run alone, peak to peak | 11.26 ps | 7.57 ps |
| Quiet run alone, peak to peak | 2.85 ps | |
| Phase of the 2 MHz part to the ripple | -85 deg | -96 deg |

The difference of 9.10 ps stays under the row's 10 ps and matches the earlier 9.02 ps (default options) and 9.06 ps (chgtol 1e-16 added), so this figure barely moves with the options. The model's 2 MHz part is 14.2% under the transistors', inside the plan's 20%, and the model's own row gives 7.57 ps. The rippled run alone is 11.26 ps p-p, because it also holds the quiet run's 2.85 ps clk_div-rate disturbance. The ss_hot and ff_cold runs were started beside it and stopped unfinished after about 5,100 s of CPU a deck.

## 2 MHz at ss_hot and ff_cold on the shared charge options

`make ripple-2mhz CORNER=ss_hot` and `CORNER=ff_cold` on commit c6ab9f0's benches (loop deck with chgtol 0.1 fC and KLU, committed fits), the two corners side by side, each with its rippled and quiet decks side by side, four ngspice threads on 8 cores shared with other runs. ss_hot: band 1, start 60 ps short at vc 0.794 V, 9,750 s of CPU for both decks (6.31 s a reference cycle a deck). ff_cold: band 5, start 60 ps short at vc 0.671 V, 16,737 s (10.83 s a reference cycle a deck). The ff_cold run first stopped in its model part: the model's run ended one reference edge short of the last measured period (its last edge at 1.496 us against 1.497 us), so the bench now runs the model two edges longer (a test holds the model's run over the window at all three corners), and the ff_cold figures below were measured again from the same transistor data (`--reuse`).

| Figure | ss_hot, transistors | ss_hot, model | ff_cold, transistors | ff_cold, model |
|---|---|---|---|---|
| Rippled less quiet, peak to peak | 7.20 ps | | 7.71 ps | |
| 2 MHz part of rippled less quiet | 6.90 ps | 6.90 ps | 7.58 ps | 4.36 ps |
| Rippled run alone, peak to peak | 9.01 ps | 7.02 ps | 8.47 ps | 4.46 ps |
| Quiet run alone, peak to peak | 2.07 ps | | 1.18 ps | |
| Phase of the 2 MHz part to the ripple | -100 deg | -93 deg | -111 deg | -100 deg |
| The model's row (four periods after the first) | | 7.02 ps | | 4.46 ps |

With tt's 9.10 ps, all three corners hold the row's 10 ps on transistors for the rippled run less the quiet one, and the rippled run alone stays under it at ss_hot and ff_cold too (11.26 ps at tt, where the quiet run's own 2.85 ps adds). The model's 2 MHz part matches at ss_hot (6.90 against 6.90 ps), is 14.2% under at tt and 42.4% under at ff_cold, against the 20% the plan holds it to. ff_cold is also where the kick bench puts the model's rates furthest from the transistors' (48.5% in CI) and the model's lock point furthest from theirs (116 mV), so the model's ripple figure there is not to be relied on; the miss stays on the pending list. No run was made with the step halved or with reltol 1e-4.
