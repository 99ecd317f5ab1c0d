# Small-signal rates: model against transistors

In the three-terminal picture of "A Comprehensive Phase-Transfer Model for Delay-Locked Loops" (Model Topology) a charge put on vc1 relaxes at WN1 alone, because loop two sees only the second half, and a charge on vc2 relaxes at WN2. The Q and fn rows are computed from the model's WN1 and WN2, so the model has to give the transistor loop's rates.

## Testbench

bench/smallsignal.py (`make smallsignal CORNER=tt`, outside CI) takes the closed-loop deck of bench/loop.py and adds a charge source on each control node.

- Band of the search on the fit's line table, presets open, both nodes started where the line is 60 ps short, both detectors armed at 4 ns, lock setting throughout.
- Each kick is a current pulse of 100 uA for 200 ps (20 fC) from a source behind 1 Gohm, half a period after a reference edge: on vc1 at 165.0 ns (80 cycles after arm) and on vc2 at 305.0 ns. The vc1 response has decayed to under 1% by the vc2 kick at every corner.
- The same deck runs with both pulses at zero, side by side with the kicked one, and the quiet run is subtracted. The locked loop wanders by a few mV over tens of ns, and the two runs are identical up to the first kick.
- The figures are taken from cycle means, the mean of each node over each period between rising refr edges. The line's edges kick both nodes within the cycle, so at the refr edge itself the locked vc1 reads 15 mV under its mean and vc2 13 mV over it (tt).
- One exponential with no offset is fitted to the kicked-minus-quiet cycle means over the 120 ns after the kick. Its rate is WN1 for the vc1 kick and WN2 for the vc2 kick. The step is the first cycle mean after the kick, the fast part is the share of the step gone 6 ns later, and the undershoot is the largest excursion past zero inside the window.
- The model runs the same charges at the same offsets from a settled lock (`settle_in_lock`) with and without them, and is measured the same way.

Each transistor deck takes 217 reference cycles. The runs used the cells, top and fits of commit f6b1de5, the extracted line and every other block as its schematic, one ngspice thread each:

| Corner | Kicked deck | Quiet deck | Step from the presets |
|---|---|---|---|
| tt | 1,251 s | 1,262 s | 795 s |
| ss_hot | 1,207 s | 1,244 s | 811 s |
| ff_cold | 1,216 s | 1,201 s | 903 s |

## Results at tt

| Figure | Transistors | Model, fitted lag (commit f6b1de5) | Model, dummy follower |
|---|---|---|---|
| vc1 step | 17.3 mV | 21.5 mV | 21.5 mV |
| vc1 fast part | 15.3% | 5.9% | 24.3% |
| vc1 undershoot | 0.77 mV | 1.78 mV | 0.17 mV |
| WN1 | 5.14e7 rad/s | 4.20e7 rad/s | 4.64e7 rad/s |
| vc2 step | 32.1 mV | 40.3 mV | 40.4 mV |
| vc2 fast part | 39.7% | 23.5% | 42.3% |
| vc2 undershoot | 2.96 mV | 1.22 mV | 2.90 mV |
| WN2 | 7.58e7 rad/s | 8.34e7 rad/s | 7.73e7 rad/s |
| Q | 0.823 | 0.710 | 0.775 |
| fn | 9.93 MHz | 9.42 MHz | 9.53 MHz |

The transistor rates are within 7% of those in the design review (5.5e7 and 7.8e7 rad/s). The row figures of the committed fit (Q 0.731, fn 8.84 MHz) come from the formula Fref·Ip·K/C, not from a kick, and differ again.

## Results at every corner

Command `python3 bench/smallsignal.py --corner CORNER --reuse --dummy` on the runs above, model of commit 5359b4b. Model figures with the dummy follower.

| Corner | WN1, transistors | WN1, model | WN2, transistors | WN2, model | Q, transistors | Q, model |
|---|---|---|---|---|---|---|
| tt | 5.14e7 | 4.64e7 (-9.6%) | 7.58e7 | 7.73e7 (+1.9%) | 0.823 | 0.775 |
| ss_hot | 3.74e7 | 4.42e7 (+18.0%) | 6.64e7 | 8.93e7 (+34.5%) | 0.751 | 0.703 |
| ff_cold | 5.49e7 | 5.10e7 (-7.2%) | 7.45e7 | 9.32e7 (+25.2%) | 0.859 | 0.739 |

WN1 and WN2 agree within 20% at tt. WN2 is 34.5% high at ss_hot and 25.2% high at ff_cold, so the 20% target is missed at both.

At ss_hot the shapes agree closely for both kicks (fast part 21.8 and 51.0% on transistors, 25.0 and 45.7% in the model, undershoot of vc2 2.0 and 1.7 mV), but after the first 10 ns the transistor vc2 decays more slowly and rings at a longer period. The pump's charge at small errors is not the cause: the pump deck of the fit run with errors of 0, ±5, ±10, ±20 and ±40 ps at the lock vc gives 202 to 263 uA between neighbouring points at ss_hot (`model.fit.pump_deck`, vc 1.02 and 1.03 V), where the table's ±20 ps secant is 237 uA. We have not found what slows loop two on transistors at ss_hot.

## What the model left out

The kicked runs record each pump's dummy, nbias and rep nodes. After the vc1 kick, pump one's dummy node rises over about 15 ns to 21 mV while vc1 has fallen to 8 mV, swings to -10 mV at 211 ns and back to +8 mV at 239 ns. vc1 follows it: its decay stalls while dummy stands above it and runs past zero while dummy stands below. nbias moves by less than 0.5 mV, so the matching loop plays no part in the small signal.

The steering switches connect ps and ns to vc during each pulse and to dummy between pulses, and both switch every cycle in lock. Their nodes therefore carry a charge of C·(dummy - vc) into vc every cycle, and the dummy buffer, whose loop rings, returns dummy to vc some 15 ns late. The held charge table cannot see this, because it holds vc and dummy together. The fitted lag of the climb bench stood in for it with a slope of the wrong sign in lock (-44 fC/V at tt for pump one), which let the vc1 response lag by a cycle and then undershoot.

## Mend

model.fit.step_deck holds vc at each pump's lock point and steps it by 20 mV in cycle 8, with a second detector and pump on the bias cell's other output held still beside it. The difference of their charges a cycle and of their dummy nodes gives:

- the dummy follower, fitted as a second-order step response (frequency and damping),
- the share, the charge a cycle per volt of dummy above vc, by least squares from the fourth cycle after the step on, because the first three also hold the charge that went into the resistor-fed nodes rep, vcf and vcb, which the node total already counts,
- the floor, dummy's operating point with vc at vss, where xfloorbuf holds it.

| Corner | Pump | vc | Share | Frequency | Damping | Floor |
|---|---|---|---|---|---|---|
| tt | 1 | 0.830 V | 27.2 fF | 1.27e8 rad/s | 0.130 | 0.128 V |
| tt | 2 | 0.752 V | 32.6 fF | 1.30e8 rad/s | 0.129 | 0.128 V |
| ss_hot | 1 | 1.018 V | 33.4 fF | 1.01e8 rad/s | 0.219 | 0.154 V |
| ss_hot | 2 | 1.032 V | 35.0 fF | 1.02e8 rad/s | 0.219 | 0.154 V |
| ff_cold | 1 | 0.944 V | 32.4 fF | 1.71e8 rad/s | 0.086 | 0.111 V |
| ff_cold | 2 | 0.855 V | 33.4 fF | 1.69e8 rad/s | 0.099 | 0.111 V |

The share misfit is about 0.1 fC a cycle. The model (model/loop.py) keeps each pump's dummy voltage and slope, advances them exactly between that pump's pulse pairs with vc constant, adds share·(dummy - vc) to every pair's charge, puts dummy on its floor under the presets and on vc behind a held node.

## Large step from the presets

The fitted lag also carried the climb from the presets, where each pump delivers 25 to 55% of its held charge for the first 20 to 40 ns. The dummy follower gives only a few fC of that. The climb bench's records now fit a release shortfall instead: the charge a cycle falls short of the table by charge·exp(-t/tau) after the presets open, from where the matching loop and the dummy buffer were left. A node let go from a holding source starts settled and has no release, so every run that starts in lock is unchanged by it.

The transistor figure is the loop bench's own deck from the presets (`bench/smallsignal.py --only step`, 150 cycles), settling by sim.measure.settling_time.

| Corner | Transistors | Fitted lag (commit f6b1de5) | Table only | Dummy and release |
|---|---|---|---|---|
| tt | 46.7 ns | 48.0 ns (+2.8%) | 34.0 ns (-27.2%) | 52.0 ns (+11.4%) |
| ss_hot | 58.8 ns | 62.0 ns (+5.4%) | 36.0 ns (-38.8%) | 56.0 ns (-4.8%) |
| ff_cold | 38.6 ns | 46.0 ns (+19.2%) | 30.0 ns (-22.2%) | 46.0 ns (+19.2%) |

The fitted lag's figures here come from the committed fits, so they differ from the sign-off run's (2.79, 8.79 and 19.24%), whose fits were made afresh. The release keeps every corner inside the 20% row and misses the 10% target at tt and ff_cold.

| Corner | Pump 1 release | Pump 2 release |
|---|---|---|
| tt | 51.0 fC, 21.3 ns | 63.5 fC, 21.3 ns |
| ss_hot | 37.7 fC, 36.2 ns | 51.2 fC, 29.0 ns |
| ff_cold | 58.7 fC, 16.4 ns | 63.6 fC, 22.3 ns |

The climb shows what a better description needs. The shortfall a cycle is a fraction of the held charge that builds up over each group of six cycles at one error (0.33 to 0.56 of the charge at -300 ps at tt), jumps when the error steps down and then falls, and pump two loses more than pump one. That is a memory of the lone pulses, which the switches steer onto dummy with the opposite sign, so dummy is driven away from vc for as long as the pulses stay one-sided. It is large for the 30 to 80 fC pulses of the climb and absent in the small signal, where the kick leaves 1 to 2 fC a cycle and the linear follower alone matches the transistors. A dummy model that carries the lone-pulse charge and the buffer's current limit, fitted from the climb bench's dummy node (which the climb deck does not yet write), is the next step.

## Attempts

| # | Change | WN1, WN2 against transistors at tt | Settling at tt, ss_hot, ff_cold |
|---|---|---|---|
| 0 | Committed model, fitted lag | -18.2%, +10.0% | +2.8, +5.4, +19.2% |
| 1 | Lag removed, held table only | -2.5%, +15.5% | -27.2, -38.8, -22.2% |
| 2 | Dummy follower with share, fitted lag gone | -9.6%, +1.9% | -31.5% at tt |
| 3 | Attempt 2 with the dummy taking the opposite of each pulse pair's charge (1.4 pF) | -10.4%, -0.5% | -31.5% at tt |
| 4 | Attempt 2 with the release transient (committed) | -9.6%, +1.9% | +11.4, -4.8, +19.2% |

Attempt 3 changed little and was dropped. Its dummy capacitance was the cell's value, not a measurement.

## Filter units

The transistors' Q is 0.823 at tt and 0.751 at ss_hot, inside 0.6 to 0.85, and 0.859 at ff_cold, above it (0.87 in the design review's run). The estimates below use the design review's ff_cold rates. From the transistors' rates, with WN inversely proportional to the node total:

| Change in top/sirdll.spice | Q at tt, ss_hot, ff_cold | fn at tt, ss_hot, ff_cold |
|---|---|---|
| A fifth unit on vc1 (C1 +145 fF) | 0.77, 0.70, 0.81 | 9.2, 7.4, 10.1 MHz |
| The unit on vc2 removed | 0.69, 0.64, 0.73 | 11.8, 9.3, 13.1 MHz |

A fifth unit on vc1 brings every corner back inside the row with the most margin, at the cost of about 14% on WN1, which raises the supply-induced jitter by about as much. These are estimates from the rates; top/sirdll.spice was not changed, and no transistor run was made with either change.

## Rerun on the lvt line and the fixed sink

`make smallsignal CORNER=ff_cold` on commit 11feb6e (the lvt line as extracted, the pump with its fixed
sink, the committed fits of that commit), 2,374 s of CPU for the quiet deck and about as much for the
kicked one. The quiet lock before the first kick is vc1 0.956 V, vc2 0.686 V in band 5.

| Node | Run | Step | Fast part | Undershoot | Rate |
|---|---|---|---|---|---|
| vc1 | transistors | 17.27 mV | 18.6% | 3.81 mV | 7.27e7 rad/s |
| vc1 | model | 24.15 mV | 26.4% | 0.64 mV | 4.03e7 rad/s |
| vc2 | transistors | 26.29 mV | 43.8% | 3.19 mV | 5.99e7 rad/s |
| vc2 | model | 44.90 mV | 43.3% | 5.85 mV | 6.50e7 rad/s |

The transistors give Q 1.10 and fn 10.5 MHz, the model's kick 0.79 and 8.1 MHz, and the model bench's
definitions 0.74 and 8.5 MHz. WN1 on transistors rose by a third against the cells before (5.49e7) and
WN2 fell by a fifth (7.45e7). We have not separated the causes. The fixed sink's cascodes are gated by
vc, so its current during each dn pulse moves with vc before the matching loop trims it back, which adds
a restoring term to loop one that neither the held table nor the dummy follower carries; vc2 now sits
0.27 V below vc1, where the half's gain is lower. A filter resized from these rates would need about
twice C1 to bring Q back to 0.75. The runs at tt and ss_hot were not repeated on these cells, and the
filter is not changed.

## Rerun on the pump of commit ef3d0ae

`make smallsignal CORNER=X` at tt, ss_hot and ff_cold on commit 757a231 (the pump with the slower up
release and the wider dummy buffer, the committed fits of ef3d0ae), run side by side with the cold
starts, 730 to 1,620 s of CPU a deck. Rates as bench/smallsignal.py gives them, schematic pump and
extracted line.

| Corner | WN1, transistors | WN2, transistors | Q, fn transistors | WN1, model | WN2, model | Q, fn model |
|---|---|---|---|---|---|---|
| tt | 3.32e7 rad/s | 6.33e7 rad/s | 0.724, 7.30 MHz | 3.63e7 rad/s | no figure | no figure |
| ss_hot | 3.65e7 rad/s | 5.65e7 rad/s | 0.803, 7.23 MHz | 4.76e7 rad/s | 8.18e7 rad/s | 0.762, 9.93 MHz |
| ff_cold | 6.97e7 rad/s | 5.91e7 rad/s | 1.086, 10.21 MHz | 5.79e7 rad/s | 8.76e7 rad/s | 0.813, 11.33 MHz |

The transistor loop's Q is now inside 0.6 to 0.85 at tt and ss_hot (0.756 and 0.862 on the margin
work's pump) and still above it at ff_cold (1.086 against 1.10). At tt the model's vc2 response rises
past its step (a fast part of 105% and an undershoot of 13.5 mV), so its one-pole rate of 8.5e9 rad/s
is no measure at all. The model carries the dummy as a follower with the switch nodes' share, both
fitted to the step deck. With the faster buffer that fit gives a share of 45 to 64 fF, and 650 fF for
pump two at tt, where the fitted response leaves no lag to divide by, against 30 to 64 fF held with the
dummy forced (the note on the pump budgets). The tt figure is what breaks the model's vc2 there. The model's WN2 is 45% and
48% high at ss_hot and ff_cold. Both stay open on the pending list.

The same make target's step from the presets, with the committed fits, settles 108% slower in the model
than on transistors at tt (122.0 against 58.7 ns) and 13% slower at ss_hot and ff_cold. The loop bench,
which fits the model afresh under signoff's header, gives 2.2% at tt. The two tt fits differ only in
pump two's dummy: the committed one (make fits, with the project's own corner header) landed on a share
of 650 fF at 8.8e7 rad/s and damping 0.99, the loop bench's on 41.6 fF at 1.6e8 rad/s and 0.35. The
follower fit starts from one point and its misfit is not checked, so a small change in the decks can
move it to another minimum. This is open.

## The kick bench in CI

bench/smallsignal.py is now the kick bench of signoff/sirdll.toml at tt, ss_hot and ff_cold. Each rate
is the step over the area under the kicked-less-quiet response from the first cycle after the kick to
the end of a 120 ns window, which is 1/tau for one pole and does not depend on a fitted shape. Beside
it the bench prints the largest distance of the response from that one pole and the largest excursion
past zero, each as a share of the step. A response whose area rate is under twice the inverse window
has not decayed in the window, and the bench stops. The kick on vc1 now comes 40 cycles after the
start (80 before) and the kick on vc2 62 cycles after it, 169 cycles a deck. The model's figures come
from the committed fit, with its lock point from 400 edges of settling.

By hand on the committed pump and fits, schematic blocks and the extracted line:

| Corner | WN1, WN2 (rad/s) | Q, fn | residual, undershoot | model WN1, WN2 | model lock against transistors |
|---|---|---|---|---|---|
| tt | 3.21e7, 6.62e7 | 0.696, 7.33 MHz | 17.9%, 0.0% | 3.82e7, 1.77e8 | vc1 52 mV |
| ss_hot | 3.90e7, 6.56e7 | 0.771, 8.05 MHz | 20.3%, 0.0% | 4.94e7, 8.94e7 | vc2 79 mV |
| ff_cold | 3.51e7, 6.50e7 | 0.735, 7.59 MHz | 27.3%, 2.2% | 5.71e7, 9.28e7 | vc1 104 mV |
| ss_cold crossing (loop bench's own fit) | 4.32e7, 6.39e7 | 0.823, 8.36 MHz | 24.0%, 12.3% | 4.27e7, 9.28e7 | vc2 171 mV |

In CI's run of commit f23e7cc, under signoff's own header, tt and ss_hot repeat these within 0.3%,
but at ff_cold vc1's kick decays at 1.98e7 rad/s, where the project's corner header gives 3.51e7. There
the transistors give Q 0.626 and fn 5.04 MHz, just over the row's 5 MHz, and the model's WN1 is 188%
fast. The two headers' runs were not compared further.

By the area, the transistor loop's Q lies inside 0.6 to 0.85 at all three corners. At ff_cold the
one-pole fit of the earlier bench gave 1.086, because a third of the step goes within a few ns and a
fit over the window weights that drop. No response is one pole: 10 to 53% of each step goes within
6 ns. The model's tt vc2 response still passes its step (the committed tt fit's dummy share of 650
fF), and elsewhere the model's rates are 36 to 63% fast. The decks took 500 to 1,110 s of CPU each,
eight at a time.

At the ss_cold crossing the loop bench on the committed pump locks with pfd1 at +0.2 ps, but the
error swings with a period of about 120 ns, +14 ps near cycle 60 and -5 ps near cycle 100, and still
5.5 ps peak to peak over the last 32 cycles, with vc2 swinging with it. The kicks there give Q 0.82 and
an undershoot of 12% of the step, against 0.70 to 0.77 and at most 2% at the three corners. The tail
is the loop's own pair, lightly damped at that crossing, where vc2 locks at 1.13 V and the split is
92 ps. It is open (pending).

The same kicks on the second-round pump of the note on the pump budgets (knee reference, set aside)
gave Q 0.624 and 0.713 at tt and ss_hot, and at ff_cold a vc1 response that had not decayed in the
window, so the bench stopped there. With a model response that gives no rate the bench now leaves the
model's figures out and prints the transistors'.

## The ff_cold kicks against the time step

The kick bench at ff_cold was run with signoff sim, kick bench alone, on commit 830d84b, with only the
loop deck's print step changed (it sets ngspice's largest step). The ff_cold figures do not converge in
the step:

| Largest step | WN1 (rad/s) | WN2 (rad/s) | Q | fn | CPU a deck |
|---|---|---|---|---|---|
| 20 ps | 5.85e7 | 4.33e7 | 1.163 | 8.01 MHz | about 405 s |
| 10 ps (CI) | 1.98e7 | 5.06e7 | 0.626 | 5.04 MHz | about 935 s |
| 5 ps | 3.48e7 | 5.68e7 | 0.783 | 7.08 MHz | about 1,700 s |

What moves is vc1's decay after its kick. At 10 ps only 3.6% of the step goes within 6 ns and the
response is still 8% of the step 120 ns later. At 20 ps, 24% goes within 6 ns. The quiet runs drift
differently as well: at 10 ps vc1 creeps from 0.961 to 0.972 V over 250 ns, and at 20 ps it falls from
0.963 to 0.958 V. So the Q and fn rows that CI meets at ff_cold rest on a figure that has not settled
in the step. The same 20 ps step stopped the tt loop and kick decks with "timestep too small" near
132 ns, so a coarser step cannot shorten CI. The cause is not traced. The pump's small-signal gain
near zero error at ff_cold is one candidate: its charge gain misses its budget by 22%, and the dummy's
share is 0.92 against 0.1. reltol has not been tried. The finding is open on the pending list as
kick-ff-cold-step.

## Kicks from the fit's lock point, on the shared charge options

The kick bench now runs three decks a corner side by side (quiet, vc1 kicked, vc2 kicked), each from
the fit's lock point at the band of the search with the presets open, with the charge half a period
after the 20th reference edge and a 120 ns window after it (87 cycles a deck against 217 before). Every
deck carries both kick sources, so the decks differ in one amplitude. The quiet run's lock point is its
mean over its last 16 cycles, because it starts at the model's lock point and moves to its own over the
first 60 ns (vc1 from 1.118 to 1.176 V at tt). The model runs the same three cases from its settled
lock.

With chgtol at 0.1 fC and the rebuilt fits (bench/convergence.py base runs, commit cffc092):

| Corner | WN1 (rad/s) | WN2 (rad/s) | Q | fn | Model Q | Worst model rate | Model lock |
|---|---|---|---|---|---|---|---|
| tt | 2.87e7 | 5.85e7 | 0.700 | 6.51 MHz | 0.696 | WN2 +16.6% | 59.7 mV |
| ss_hot | 4.10e7 | 6.60e7 | 0.788 | 8.28 MHz | 0.721 | WN1 −9.1% | 67.6 mV |
| ff_cold | 4.52e7 | 5.11e7 | 0.940 | 7.65 MHz | 0.776 | WN2 +47.5% | 116.1 mV |

The model now follows the transistors' rates within 20% at tt and ss_hot. At ff_cold the transistors'
figures are still not converged in the step (Q 0.818 with the step halved, doc/notes/convergence.md),
so the kick_q row misses there and stays on the pending list with both figures. The residual of one
pole is 17.5 to 27.6% of the step, and the model's lock points miss by 60 to 116 mV.
