# Pump budgets for the loop on transistors

The plan sets each pump a budget of its own: small-signal charge gain, the dummy's coupling into vc,
the dummy follower, the dummy's range, DC and lone-pulse match, and the rate down from the top rail.
Two short benches now print these figures at every corner and in both settings, bench/pump_budget.py
(bench `pumpbudget`) and bench/cpump_rail_rate.py (bench `railrate`), and bench/rates.py adds the
coupling and the follower at the lock point. Each figure is a row of signoff/sirdll.toml.

The pump keeps its topology and its fixed sink. Two things changed in the cell:

- The up switch's release is a little slower (xpupb L 0.19 um instead of 0.15 um), which brings the
  pump's charge at zero error from about -3 fC to under 1 fC, and loop two's static error with it.
- The dummy buffer's class AB output stage is four times wider, idling at about 6 uA instead of 2 uA,
  with a 0.5 pF Miller capacitor instead of 0.17 pF and a 12 kohm nulling resistor.

A rebuild of the top-rail path without the fixed sink was designed and run at every corner, and then
set aside, because it lost the rail rows in the wide setting (below).

All figures are schematic, from decks in build/ outside the project's benches unless a bench is named.
bench/cpump.py drives the pump from a forced 5 uA reference, the new benches from the bias cell.

## Charge at zero error

With both pulses at the lock width the pump put -3.0 fC a cycle into vc at 0.9 V (tt), -3.3 fC at
ss_hot and -2.2 fC at ff_cold, about 13 ps of error at 224 uA. The dn switch conducted a few ps longer
than the up switch. Driver variants, charge at zero error at vc 0.5, 0.9 and 1.3 V in fC, with pulse
sources of 30 ps edges (bench/cpump.py's drive):

| Variant | tt | ss_hot |
|---|---|---|
| drivers before | -2.6, -3.0, -2.6 | -2.6, -3.3, -1.2 |
| xndnt 0.84 um | -0.4, -1.6, -1.2 | |
| xndnt and xndnb 0.84 um | -2.7, -2.8, -2.4 | |
| xpdnt 1.05 um | 0.0, 0.0, 0.5 | 1.5, 1.8, 3.5, with the gain 10% high |
| xndnt 1.26 um | 0.4, -1.1, -0.7 | 3.0, 1.8, 3.2, with the gain 8% high |
| xpupb L 0.3 um | 7.4, 6.3, 7.6 | 10.4, 9.4, 11.7 |
| xpupb L 0.22 um | 1.6, 1.2, 2.2 | 2.0, 1.5, 3.9 |
| xpupb L 0.19 um (committed) | -0.2, -0.6, 0.1 | 0.1, -0.5, 1.7 |

Slowing the dn switch's turn-on at ss_hot left it short of its full current at the end of a
lock-width pulse, so the charge no longer rose linearly with the pulse. Slowing the up switch's
release keeps both switches fully on. With the committed driver the transistor loop's static error at
pfd2 went from 16.5 ps to about 9 ps at tt (loop bench, a candidate with the same driver).

## Dummy follower

The project's step deck (model/fit.py, a 20 mV step of the held vc at 0.9 V) fitted the old buffer as a
follower at 1.2e8, 1.0e8 and 1.7e8 rad/s at tt, ss_hot and ff_cold, with damping 0.01 to 0.02, about
1.5 times WN2 and barely damped. The buffer is a Miller-compensated two-stage amplifier whose output
pole, the class AB inverter's transconductance on the 1.3 pF dummy capacitor, lay far below the first
stage's crossover. Raising the output stage's idle current moves that pole up, and a larger Miller
capacitor brings the crossover down to meet it.

| Output stage (times the old width), Miller capacitor, nulling resistor | tt | ss_hot | ff_cold | ff_cold, wide, quiet dummy |
|---|---|---|---|---|
| 1, 0.17 pF, 22 kohm (before) | 1.2e8, 0.01 | 1.0e8, 0.01 | 1.7e8, 0.02 | 24 mV |
| 4, 0.51 pF, 12 kohm (committed) | 1.7e8, 0.25 | 1.4e8, 0.33 | 2.5e8, 0.20 | 16 mV |
| 8, 0.97 pF, 15 kohm | 2.4e8, 0.39 | 2.2e8, 0.99 | 3.1e8, 0.20 | 294 mV |

Each cell gives the fitted frequency in rad/s and the damping (the fit stops at 0.01 and 0.99). The
last column is the peak-to-peak of the unstepped pump's dummy over the 24 cycles after the step in the
wide setting at ff_cold. With the eight-times stage the buffer and the matching loop oscillate together
there at about 4e8 rad/s, with nbias swinging 50 mV, and bench/pump_budget.py stops on an unsteady
charge. Larger Miller capacitors made it worse, and lower nulling resistors only moved it. On the
rebuilt top-rail path described below, stages of 4 to 12 times with 0.4 to 1 pF reached damping 0.5 to
0.99 at tt and ss_hot, but each one tried there left the dummy unsteady in the wide setting at ff_cold
(27 to 830 mV peak to peak), and bench/pump_budget.py stopped on an unsteady charge. The committed stage is the largest that stays quiet there. It costs 6.7 uW more per
pump at tt (466 against 459 uW idle), and the damping stays under the 0.5 that the plan asks for.

## Top rail without the fixed sink

The fixed sink's 48 cascodes are gated by vc and turn on near 0.6 V, inside the window, and their
drains on ns raised the lone-pulse mismatch at ss_hot to 13.6% (review M5). We tried to replace it by
a clamp on the replica: two equal pfets hold rep and vcf at most a threshold above vtop, a node a diode
drop under the supply fed by 1 Mohm, so that above the clamp point the matching loop matches the sink
to the source at that point and no longer turns it off with the source. The clamps are equal and
carry equal tie currents, so they leave the match alone while they conduct. Attempts, DC sweep of one
pump on the bias cell (`python3 bench/cpump.py --rail-currents --cell CELL`):

| Attempt | Where it failed |
|---|---|
| nfet clamp on nbias from a 0.3-finger reference | conducts inside the window: dn 232 against up 224 uA at 0.9 V, 7.5% at 1.4 V (tt) |
| nbias as the higher of two followers, the amplifier's output and a half-current floor | the amplifier cannot drive its output a follower's Vgs higher, so the sink sat on the floor: dn 125 uA at 0.9 V (tt) |
| pfet clamps on rep and vcf, gate at 0.38 of the supply from a divider | turn-on moves with the pfet threshold over temperature: 156/169 uA at 1.4 V at ss_hot (8.2%) |
| as above, gate a diode drop under the supply, diode fed from ibias | the wide setting doubles the diode current and moves the turn-on into the window: 27% at 1.4 V (tt, wide) |
| as above, diode fed by 1 Mohm, clamp wells on rep and vcf | match within 2.9% over 0.4 to 1.4 V, but the clamps' well capacitance on rep and vcf made the matching loop oscillate in the wide setting at ff_cold (356 mV on the dummy) |
| as above, clamp wells on vdd | match within 2.9%, quiet, and the rail rows missed |

The last attempt held the down current at 70 to 102 uA at the supply plus 0.1 V in the lock setting
and 83 to 121 uA in the wide one (tt, ss_hot, ff_cold and ff_hot), against 200 uA of the fixed sink at tt in the wide setting. The
clamp turns on where the source has already lost much of its current (about 1.5 V at ss_hot, 1.6 V
at tt and 1.7 V at ff_cold), and in the wide setting the source at that point carries only 0.3 to 0.4
of its current. The rail bench (bench/cpump_rail.sp, wide setting) then gave a share of 0.37 at tt and
0.26 at ff_cold against the 0.4 of the row pump_rail_share, which the fixed sink meets (0.56, 0.71,
0.45). In the loop bench at three corners this candidate locked with 3.5 to 4.8 ps at pfd1, 4.2 to
9.1 ps at pfd2 and a split of 6.3 to 11.6 ps. A clamp referenced to the source's own knee, so that it
turns on where the source has lost a fixed share of its current in either setting, is the next design
to try. It was not built.

## Switch-node share

The budget asks for the switch nodes' charge share from dummy into vc to act on each node at under
0.1 of its WN. share·Fref/C under 0.1·WN is share under 0.1·Ip·K, about 6 fF at tt (Ip 224 uA, K
270 ps/V a half). We measured the share directly in a deck where an ideal source holds the dummy 20 mV
above or below vc and the buffer's output stage is removed, so the charge into vc a cycle changes by the
share times 40 mV.

| Pump | vc 0.5 V | vc 0.9 V | vc 1.3 V |
|---|---|---|---|
| before (fixed sink with 48 cascodes on ns) | 62.0 fF | 33.9 fF | 63.7 fF |
| without the fixed sink | 48.2 fF | 29.6 fF | 62.2 fF |
| without the fixed sink, 100 fF more on ps | 51.5 fF | 38.7 fF | 88.2 fF |

Only part of the switch nodes' capacitance takes part. Near vss the up switch is saturated, so ps does
not follow dummy or vc, and the share there is ns's. Near the top the dn switch is saturated and the
share is ps's. Removing the fixed sink took 4 to 14 fF off ns, and the rest, the switch junctions and
the current sources' drains, stays about five times the budget at the lock points. Holding both
switches in saturation over the whole window (a reduced gate swing, with the on level a bias above vss
for the up switch and under the supply for the dn switch) would fix ps and ns. The gate charge dumped
into those bias rails, about 14 uA per rail on average at 500 MHz, would need buffers of some 20 uA
each, four per loop, about 0.14 mW at tt, where the loop has under 0.15 mW left under its 5 mW row. This
was worked by hand and not simulated. The share stays open on the pending list.

## Detector in front

With the detector in front (model/fit.py's pump deck: restoring pairs, pfd and pump on the bias cell)
the charge slope over +-10 ps is 16% above the slope over +-150 ps at tt, while the pump alone is
within 1% of it with the faster buffer. The detector's pulses lengthen by 3 to 5 ps when both edges
arrive together, because its reset path is slower for coincident inputs, so the difference of the up
and dn widths changes by 21.9 ps for 20 ps of error. bench/pump_budget.py therefore drives the pumps
from pulse sources, and the detector's own row (its charge gain near zero error against its gain over
100 ps) will judge the rest once the detector is drawn.

## Model

The model carries the pump's shortfall after the presets open as a charge a cycle fitted to a climb
of the pump from vss. With the committed driver the loop's climb changed, and two faults of that fit
showed:

- The shortfall first builds up, while nbias swings past its working value, and then decays. One
  exponential from the release on overstated the late shortfall. The fit now takes
  charge·exp(-t/tau)·(1 - exp(-t/rise)), with a rise of 0 for a plain exponential, and picks tau and
  rise on grids.
- Pump two's climb ran at loop one's phase error, while pfd2 sees only the second half's share of the
  line's deficit, about half of it. Pump two now climbs at half the error.

On the loop runs of a candidate pump (the clamp above) these two changes took the model's settling from
the presets from -1.2%, +19.7% and +20.2% off the transistors at tt, ss_hot and ff_cold to +2.2%,
+13.7% and +16.7%, refitted from the same climbs and rerun by the model outside the bench.
