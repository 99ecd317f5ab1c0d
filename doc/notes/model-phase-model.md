# Phase model: edge-by-edge loop and its fits

The model (model/loop.py) times every edge of the loop. Each reference edge enters the line,
and each cell adds a quarter of its half's delay, looked up at the band and at that half's vc
at the moment the edge enters the cell. A change of vc therefore reaches an edge that is
already part way down the line, as in the three-terminal picture of "A Comprehensive
Phase-Transfer Model for Delay-Locked Loops" (Model Topology). The falling edge of ref is
carried through the first half to give midb, because the cells delay both edges alike.

The two detectors see the edge pairs of the analog top:

| Detector | Reference input | Feedback input | Pump node |
|---|---|---|---|
| pfd1 | refr (ref rising) | outr (out rising) | vc1 |
| pfd2 | midb (mid falling, plus the midpoint inverter) | outm (out rising, plus the transmission gate) | vc2 |

The restoring pairs in front of refr and outr are equal, so they add no offset in the model.
A detector pairs edges as a tri-state detector does, and after arm it ignores reference edges
until the first feedback edge. When a pair completes, its charge is looked up in the pump
table (charge per cycle against vc and phase error) and moves vc by charge / C(vc). A pulse
longer than the table's errors adds the pump current of the table's end for the rest of its
width, and a pulse held open past a period (a stopped clock) charges the node as it goes.
While the pump's matching loop lags a moving vc, the charge falls short of the table by a
fitted lag (model-agreement.md).
Leakage of the idle pump is applied at every reference edge. While pre is 1 both nodes sit at
vss. Supply ripple enters through the half delays at vddl 30 mV either side of nominal. The
tapmatch paths also run on vddl, but each detector compares two of them, so their supply
change is left out.

The controller's inputs are taken from these states: the wincmp comparisons from vc1 and vc2
against the ladder's taps, early and late from the latest pfd1 error against the lock
window, rng from whether mid rose within ref's high time, and miss from the time since the
last reference edge against clkmon's trip time.

## Fits

`python3 -m model.fit --corner NAME --out FILE` fits one corner from the schematic, through
the corner header and cells that signoff gives (or that sim.spice builds for the corner).

| Table | Bench | Points |
|---|---|---|
| half delays, inv_rise, tg_rise | sim.line.delay_table, vc1 = vc2 | bands 0 to 7, vc 0 to 1.8 V in 0.1 V steps, vddl nominal |
| supply sensitivity | the same, vddl 30 mV either side | vc 0 to 1.8 V in 0.3 V steps, carried onto the fine grid |
| charge per cycle | pfd1 and its pump from the bias cell's ip1, vc held, 500 MHz edges through restoring pairs | vc 0 to 1.8 V in 0.2 V steps, errors 0, ±20, ±60, ±150, ±300 ps |
| idle leakage | the same deck, detector disarmed, DC sweep | vc 0 to 1.8 V |
| pump lag | the same detector and pump into a free node of each node total, presets released at 5.5 ns | errors -300 to -60 ps, six cycles each, up to vc 1.5 V |
| C1, C2 | the analog top, ref held low, an AC volt on one node at 10 MHz | vc 0 to 1.8 V in 0.45 V steps, band of the lock point |
| ref's high time | the receiver from the forwarded clock (50 ps edges) into the line and tapmatch | 12 cycles at 500 MHz |

Loop two's pump is the same cell on an equal output of the bias cell. A run with both pumps in
one deck gave equal charge to 1e-6, so one table serves both and the run time is halved.
Each error is held for two cycles and the second is measured, with the signs alternating so
that the pump's dummy node stays centred. Held for five cycles at 300 ps, the charge drifts by
about 1% a cycle as the dummy node moves.

ref is forced low for the node totals, because the receiver's input coupling leaves ref at its
self-bias point on a stopped clock. Each cell then has one node high and one low, as between
edges, and the other clock level only swaps the two varactors of a cell.

Three figures are not simulated by the fit. The comparator thresholds are wincmp's ladder taps
(4, 5, 11, 13 and 14 eighteenths of vdd), the lock window is lksamp's design window of about
±60 ps, and the clkmon trip times are those its bench recorded (22.5, 26.3 and 19.6 ns at tt,
ss_hot and ff_cold; tt's figure serves tt_cold).

A fit records the sha256 of every file in cells/ and top/, and `model.fit.stale(fit)` lists
the files that have changed since. The tt fit can carry the tt_cold fit (`--cold FILE`) as
the end point of the cooling case.

## Loop numbers

WN_i = Fref · Ip_i · K_i / C_i at the 500 MHz lock point, with K_i the slope of the half's
delay over ±0.1 V, Ip_i the pump's charge slope over ±20 ps and C_i the node total at vc_i.
The first fits (`python3 -m model.fit` on the schematic with NMOS varactors, the cells as
committed before the PMOS varactor and the pump repair) gave:

| Quantity | tt | ss_hot | ff_cold | Plan |
|---|---|---|---|---|
| Lock band, vc1, vc2 | 2, 0.94, 0.82 V | 0, 1.00, 0.98 V | 5, 0.88, 0.71 V | centred |
| K1, K2 (ps/V) | 424, 384 | 567, 564 | 323, 272 | about 300 |
| Ip1, Ip2 (µA) | 240, 244 | 217, 217 | 316, 321 | about 240 |
| C1, C2 (fF) | 880, 441 | 981, 486 | 788, 395 | 800, 400 |
| WN1, WN2 (1e7 rad/s) | 5.80, 10.6 | 6.27, 12.6 | 6.48, 11.1 | 4.4, 8.9 |
| fn (MHz) | 12.5 | 14.2 | 13.5 | 10 |
| Q | 0.738 | 0.705 | 0.765 | 0.707 |
| fn with both nodes at 0.5 V, 1.3 V (MHz) | 6.5, 14.8 | 7.3, 14.6 | 7.8, 17.6 | |
| Fit, ngspice CPU | 263 s | 271 s | 327 s | |

Every corner lies inside the specification's Q and fn rows. fn runs above the plan's 10 MHz
because K is higher than planned where the NMOS varactor locks, and Q moves with the ratio
K2/K1, because vc2 sits 0.03 to 0.17 V below vc1 where the gain is lower. The same bench at tt
gave 4.74 ps peak to peak for the 2 MHz ripple (model) and 1.01 ps rms of random jitter
(estimate from .noise).

With the PMOS accumulation varactors, the repaired pump and detector and four filter units
on vc1 and one on vc2 (cells of commit 89c5301), the model bench at tt gave:

| Quantity | Loop one | Loop two |
|---|---|---|
| vc at lock, band 2 | 0.896 V | 0.837 V |
| K | 345 ps/V | 350 ps/V |
| Ip | 241 µA | 241 µA |
| C | 945 fF | 509 fF |
| WN | 4.40e7 rad/s | 8.27e7 rad/s |

So fn = 9.60 MHz and Q = 0.729 (8.3 and 8.2 MHz with both nodes at 0.5 and 1.3 V), the
2 MHz ripple gives 5.37 ps peak to peak (model), the random jitter estimate is 0.594 ps rms,
and reset to lock through the controller takes 0.88 µs at worst (400 MHz). The fit took
285 s of ngspice CPU and the whole bench 6.6 minutes.

## Against transistors

The closed transistor loop of the loop bench was run at tt with the same cells (commit
b1fe093), band 2, both nodes started 200 ps short (vc1 = vc2 = 0.560 V by an initial
condition), presets open and both detectors armed at 4 ns, for 100 cycles. The model ran
from the same start through `model.loop.run_from`.

| Time | Error, transistors | Error, model | vc1, vc2, transistors | vc1, vc2, model |
|---|---|---|---|---|
| 2.6 ns | -165.8 ps | -200.0 ps | 0.550, 0.616 V | 0.560, 0.560 V |
| 12.6 ns | -128.6 ps | -132.1 ps | 0.694, 0.727 V | 0.679, 0.660 V |
| 22.6 ns | -68.9 ps | -62.5 ps | 0.792, 0.794 V | 0.794, 0.756 V |
| 42.6 ns | -20.1 ps | -13.9 ps | 0.865, 0.847 V | 0.870, 0.822 V |
| 82.6 ns | -0.6 ps | -1.3 ps | 0.886, 0.877 V | 0.885, 0.844 V |
| 202.6 ns | -0.5 ps | -1.4 ps | 0.880, 0.885 V | 0.883, 0.846 V |

Settling to 10% of the step (sim.measure.settling_time) took 38.6 ns on transistors and
32.0 ns in the model, 17% short. Two differences stand out:

- The transistor nodes do not hold their initial condition before arm: vc2 rises by 56 mV
  and the first error is -166 ps, so the two runs settle from different steps.
- vc2 settles 0.04 V higher on transistors and creeps up over the last 100 ns, so loop two's
  lock point in the model is off by about 14 ps of second-half delay. The model takes the
  line's falling edges as fast as its rising ones. In the line bench the first half's falling
  edge is 12 to 14 ps faster at vc 0.8 to 0.9 V, which would move vc2 the other way, so the
  cause lies elsewhere (pump two's offset or ref's duty cycle are left to check).

## Found with the model

A detector armed with its feedback edge at or after its reference edge takes the feedback
edge of one cycle with the reference edge of the next. It then sees almost a period of
leading feedback and drives its node to the rail, and the other loop follows. The start-up
never arms this way, because the presets leave both halves short, but a run that arms at
the lock point must start a little short (model.loop.settle_in_lock starts 0.1 V below).
