# Model against transistors: the pump in motion

The model's pump table is measured with vc held, so it describes a pump whose matching loop
has settled. In the climb from the presets it has not, and the transistor pump delivers less
than its table (model-preset-climb.md). The model now carries a lag of each pump, fitted at
every corner from a climb bench of the cells, and the table's charge is reduced by it.

## Climb bench

`model.fit.climb_deck` drives pfd1 and its pump from the bias cell, through the same
restoring pairs as the charge table, into a free node. The node is an ideal capacitor equal
to the node total at the lock point (from the fit's node deck), C1 for pump one and C2 for
pump two. The presets open and the detector arms at 5.5 ns, while feedback is low and 200 ps
ahead of its first edge, as in the loop. The feedback then leads by steps of 300, 200, 150,
100 and 60 ps, six cycles each, which is close to the loop's own climb. A zero-volt source
meters the pump's output, and the charge of each cycle is taken over a period centred on its
reference edge, as for the table.

The shortfall of each cycle is the held table's charge at that cycle's vc and error less the
metered charge. The fit (`model.fit.fit_lag`) describes the matching loop by the vc it has
settled to, its level. The level starts at a fitted value when the presets open and follows vc
with a time constant tau, and the shortfall is a slope times vc less the level. For each tau on
a grid from 0.5 to 100 ns the slope and start follow by least squares, and the tau of the
smallest misfit is kept. The loop model updates the level at every completed pulse pair and
subtracts the shortfall from the table's charge. A node held by a source has its level at vc,
so runs that start from a held node and every figure in lock are unchanged.

The two climbs add about 16 s of ngspice CPU to a fit. The whole fit took 240.7 s of ngspice
CPU at tt, 227.8 s at ss_hot and 275.3 s at ff_cold (bench/loop.py, fit step).

## What the climb shows

At tt, pump one into 946 fF (cells of commit 2de17ad):

| Cycles | Error | vc | Held table | Free node |
|---|---|---|---|---|
| 1 to 6 | -300 ps | 0.02 to 0.28 V | 116 to 68 fC | 78 to 30 fC |
| 7 to 12 | -200 ps | 0.31 to 0.41 V | 47 to 46 fC | 12 to 28 fC |
| 13 to 18 | -150 ps | 0.43 to 0.57 V | 35 fC | 22 to 27 fC |
| 19 to 24 | -100 ps | 0.60 to 0.70 V | 23 fC | 17 to 21 fC |
| 25 to 30 | -60 ps | 0.72 to 0.79 V | 13 fC | 13 to 14 fC |

The shortfall does not follow the error. It starts at 39 fC, stays near 35 fC for the first
eight cycles and falls smoothly to zero by vc 0.72 V, about 50 ns after the release. Over
cycles 3 to 7 it is close to 1 fC per mV of nbias above its settled value at the same vc (up
to 38 mV). The first cycle is 39 fC short with nbias still settled, and from cycle 9 the
shortfall stays well above what nbias explains, so the matching loop is not the only part
that lags.

## Attempts

The transistor figures are the closed loop of bench/loop.py from the presets, 150 cycles,
schematic, settling by sim.measure.settling_time. The model runs through
`model.loop.settling_from` on fits made by `model.fit.fit_corner` from the cells of commit
2de17ad, in the band that the loop bench's search picked. The rows of attempt 3 and the
transistor rows come from bench/loop.py itself (the version of commit b59d4ba, which fits the
model at its corner), the other model rows from fits of the same cells with the lag refitted
or removed.

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| Transistors | 42.6 ns | 58.6 ns | 34.5 ns |
| Model, held table only | 32.0 ns (-25%) | 38.0 ns (-35%) | 30.0 ns (-13%) |
| 1. One climb at a steady -200 ps, pump one's load for both | 52.0 ns (+22%) | not run | not run |
| 2. Stepped climb, pump one's load for both | 42.0 ns (-1%) | 84.0 ns (+43%) | 40.0 ns (+16%) |
| 3. Stepped climb, each pump into its own node total | 42.0 ns (-1.3%) | 74.0 ns (+26.2%) | 40.0 ns (+16.0%) |

The earlier transistor runs of the same bench, made before the pump's last resistor change
(tt, ss_hot) or before its high_po units (ff_cold), gave the same settling times.

- Attempt 1 released the presets while feedback was high, so the detector took a 2 ns first
  pulse. With that mended, a steady error gives a shortfall that stays near 30 fC for nine
  cycles and then settles at 10 fC while vc climbs 36 mV a cycle. The fit was poor (2.5 fC
  rms only with tau at 70 ns and the level starting at 1.76 V) and the model settled late.
- Attempt 2 steps the error down as the loop does, which separates a shortfall that decays
  with time from one that grows with the rate of climb. It agrees at tt, but at ss_hot the
  model's vc2 climbs far more slowly than on transistors. We put this down to pump two moving
  its smaller node faster than the bench's load did.
- Attempt 3 climbs each pump into its own node total. ss_hot improves to +26% and stays
  outside the row.

The fitted parameters are not stable. Slope and start change sign between corners and loads
(at tt pump one has tau 59 ns, slope -44 fC/V and start 1.10 V, pump two 29 ns, -16 fC/V and
3.95 V), because one lag with three parameters trades its start against its slope. What is
common to all six climbs is a shortfall of 26 to 64 fC in the first cycle, down to 9 fC or
less by the end of the 60 ns climb. The misfit is 2.6 to 5.8 fC rms.

## On the extracted line

With the line drawn, extracted and refitted (commit a906c6b), the loop bench gives a settling error of 2.79% at tt, 8.79% at ss_hot and 19.24% at ff_cold (`signoff sim signoff/sirdll.toml loop` at each corner), so the row holds at every corner. ff_cold is within a point of the 20% limit. The model itself did not change, so the open points below still stand, and the better agreement at ss_hot comes with a line whose gain and node capacitance moved.

## Open points

- At every corner the model's vc2 still climbs more slowly than on transistors (tt, 42 ns:
  0.53 V against 0.74 V), while vc1 runs ahead. The errors cancel in the settling time, so
  agreement at tt does not show that the pump is described well.
- At ff_cold the transistor vc2 rises to 1.10 V within the first cycle, about a period of
  pump current. That is the detector's arming, not the pump, and the model does not reproduce
  it.
- The description that fits the bench better has two parts: nbias following its settled value
  with its own lag, and a release transient of the dummy buffer. Both can be read from the
  climb run (nbias is written with vc and the output current, and the settled nbias comes
  from the table's DC sweep), but neither is fitted yet.
