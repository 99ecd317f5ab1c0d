# Pump budgets for the loop on transistors

The plan sets each pump a budget of its own: small-signal charge gain, the dummy's coupling into vc,
the dummy follower, the dummy's range, DC and lone-pulse match, and the rate down from the top rail.
Two short benches now print these figures at every corner and in both settings, bench/pump_budget.py
(bench `pumpbudget`) and bench/cpump_rail_rate.py (bench `railrate`), and bench/rates.py adds the
coupling and the follower at the lock point. Each figure is a row of signoff/sirdll.toml.

The pump keeps its topology and its fixed sink. Two things changed in the cell:

- The up switch's release is a little slower (xpupb L 0.19 um instead of 0.15 um), which brings the
  pump's charge at zero error from about -3 fC to under 1 fC.
- The dummy buffer's class AB output stage is four times wider, idling at about 6 uA instead of 2 uA,
  with a 0.5 pF Miller capacitor instead of 0.17 pF and a 12 kohm nulling resistor.

Two rebuilds of the top-rail path without the fixed sink were designed and run at every corner and
then set aside. The first, with clamps on the replica, lost the rail rows in the wide setting. The
second, a knee reference with a resized dummy buffer, met the rail rows and most of loop two's budget,
but the model's settling from the presets moved to 33.7% off the transistors' at ss_hot, past the
specification's 20% (below).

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

## Loop two's static error

In the loop bench loop two settled 6.8, 15.1 and 22.1 ps off at tt, ss_hot and ff_cold, against loop
one's 5.3, 4.2 and 5.6 ps. We reran CI's loop decks of the first-round pump with the detector outputs,
the dummy nodes and pump two's switch nodes saved, averaged the last 32 locked cycles, and replayed
one cycle into each pump alone: its detector's up and dn outputs as drives, and the node's own
waveform as a held vc. The charge a cycle into vc then splits into its parts (fC):

| Pump, corner | whole cycle | detector widths, flat node | equal widths, node waveform | equal widths, flat node |
|---|---|---|---|---|
| two, tt | 0.00 | +2.12 | -2.04 to -2.55 | -0.07 to +0.41 |
| two, ss_hot | -0.07 | -3.42 | +3.69 to +4.15 | -0.20 to -0.72 |
| two, ff_cold | -0.33 | -7.79 | +7.16 to +8.32 | -0.26 to 0.00 |
| one, tt | -0.02 | -1.28 | +1.29 to +1.33 | -0.09 to +0.01 |
| one, ss_hot | -0.03 | +1.31 | -0.77 to -1.08 | -0.58 to -0.21 |
| one, ff_cold | +0.10 | -2.20 | +1.78 to +1.88 | -0.53 to -0.36 |

The ranges take equal widths at either of the detector's two widths. With equal widths on a flat node
each pump is within 0.7 fC of zero, so the pump's own charge at zero error is small. The node's
waveform within the cycle carries the whole error. The line's edges kick vc2 by 50 to 80 mV each
half cycle, and an edge passes the second half during pfd2's pulses, since pfd2 compares the edge that
has just entered it. ps and ns leave the pulse at the node's level and return to dummy, which sits at
the cycle mean, so the node loses the switch nodes' capacitance times its distance from dummy at the
pulse's end. That distance was +75 mV at ff_cold and -45 mV at ss_hot, which puts the share at 80 to
100 fF with both switches on, mostly ns, which swung 100 to 130 mV within each pulse. vc1 carries four
filter units, so its kick and loop one's error are smaller.

Attempts, loop bench decks with the first-round pump unless named (ps; tt, ss_hot, ff_cold):

| Attempt | pfd1 | pfd2 | split |
|---|---|---|---|
| first-round pump | +5.3, -4.3, +7.1 | -7.0, +15.1, -21.4 | -3.0, +28.2, -25.5 |
| 10 kohm between each filter node and the line's rail, ss_hot and ff_cold | +1.3, +0.2 | -2.4, -4.2 | +52.6, +57.5 |
| 3 kohm there | +2.7, +2.7 | -3.9, -7.9 | +43.6, +42.5 |
| fixed sink replaced by the knee reference (below) | +4.0, -4.5, +3.0 | -9.8, +3.6, -5.1 | -6.7, +6.3, +11.4 |
| the same with the gain attempt a4 (below) | -8.8, -22.8, -7.7 | -26.3, -12.1, -14.7 | -26.0, -7.2, +2.9 |
| the same with xpupb at L 0.24 um | +2.1, -14.1, +0.8 | -18.8, -2.3, -6.0 | -21.7, +3.3, +12.0 |
| knee reference and the offset attempt a3 (the second round) | +4.3, -4.3, +3.2 | -9.6, +3.8, -5.1 | -6.7, +6.5, +11.2 |

The resistor keeps the kick off the pumps, but the line's rail then carries it alone, and the cells'
rising and falling edges see the rail at different levels. The first half's duty moves, and the split
passes its 36 ps. Taking the fixed sink's 48 cascode sources off ns cuts the share, and loop two's
error falls at ss_hot and ff_cold and rises at tt, where vc2 sits at 1.08 V. That pump was set aside
for the model's settling (below), so loop two stays at 6.8, 15.1 and 22.1 ps (pending). What is left of the share is the sink's and the switches' own
drains on ns. A sink of fewer fingers at a higher current density would cut it further, at the cost
of headroom near vss. It was not built.

## Fixed sink replaced by a knee reference

The 48 cascodes of the fixed sink turn on near vc 0.6 V and load ns. At ss_hot, 20 ps lone pulse in the
lock setting, the lone-pulse mismatch was 8.99% at 0.9 V and 15.06% at 1.4 V, 8.37% and 10.84% with the
cascodes held off, and 3.52% and 5.47% with the fixed sink deleted. The rest at 1.4 V is on the up side
(a lone up pulse carries 2.98 fC against 3.13 fC from its DC current). Attempts at ss_hot:

| Attempt | Lone-pulse mismatch | Where it failed |
|---|---|---|
| 12 or 6 fixed cascodes, the replica's cascode four or eight in series | 9.70%, 8.20% | lock-setting DC mismatch 3.1 to 3.6%, gain error 25.1% |
| cascodes gated from vc shifted down about 0.9 V | 10.30% | rail share 0.50 and drop 83 mV at ss_hot, 0.37 at ff_cold |
| fixed sink removed, pfet clamps on rep and vcf from a knee reference | not run | clamps conduct from about 1.2 V, DC mismatch at 1.4 V 20 to 27% |
| fixed sink removed, knee as a third input of the amplifier's second pair, nbias 0.4 pF | 6.74% | gain error 25.2% against 22.1% |

The last went into the second round, with the buffer below. knee is where a source finger behind four series
switches still carries a quarter of a finger, 0.15 to 0.2 V above the window, so the path is idle inside
it. With nbias at 0.2 pF pump_budget.py stopped on an unsteady charge in the wide setting at ff_cold.
The fixed sink's extra dn charge had held the small-signal gain up at 1.3 V, so the gain rows at
ss_hot worsen with it gone.

## Charge gain at the top of the window

In the wide setting at 1.3 V the source and the up switch run out of headroom (G/Ip 0.84 at tt, 0.78
at ss_hot). At ss_hot the gain is also 5 to 7% high at mid-range in the lock setting. That part is
the lock width: dnt rises late, both dn switches are off for 30 to 40 ps, the sink pulls ns from 0.57
to 0.47 V, and the extra width samples the current at the trailing edge (up +3.7% and dn +13.8% at
0.9 V, both within 1% with a 400 ps lock width). pump_budget.py, gain error and spread in %:

| Attempt | tt | ss_hot | ff_cold | Where it failed |
|---|---|---|---|---|
| a1: up switch and its dummy 24 fingers, replica switch two in series | not run | 13.2, 17.6 | not run | dummy offset 28 mV, lone pulse 24.7% |
| a2: a1 with the up drivers' last stage doubled | 3.1, 3.3 | 7.6, 8.0 | 2.3, 3.0 | rail share 0.394 at ff_cold |
| a3: a2 with xpupb at L 0.22 um | 4.1, 4.4 | 7.7, 8.5 | 1.6, 3.0 | lone pulse 6.7% at ff_cold |
| a4: a2 with xpupt 0.63 um wide | 1.7, 2.9 | 7.2, 9.5 | 1.7, 1.9 | rail share 0.396 at ff_cold, charge at zero error -3.0 fC |
| a4 with the knee reference and the buffer below | 1.6, 2.7 | 8.6, 13.1 | 2.1, 1.6 | loop errors above (pfd1 22.8 ps at ss_hot) |
| the same with xpupb at L 0.24 um | not run | not run | not run | pfd1 14.1 ps at ss_hot in the loop |

Every attempt adds about 7.7 fF on ps. The wider up switch moves the pump's charge at zero error by
about -3 fC, which the loop pays in static error, and no release length brought both loops within
their budgets at every corner. The gain rows stay open.

## Dummy offset at the top of the window

At vc 1.4 V the buffer's pfet pair is off and the nfet pair carries the loop alone. drive idled where
the class AB pair balances, about 0.69 V, 68 mV (tt) and 115 mV (ss_hot) under bnd, so xbnin2 had 0.05
V across it and sat in triode. A narrower input pair alone left 12 mV at ss_hot. Worst offset in mV:

| Attempt | tt | ss_hot | ff_cold | Where it fell short |
|---|---|---|---|---|
| a1: xbpout W 12 L 0.5, xbnout W 1.68 L 1 | not run | 9.48 | 2.79 | bottom of the window at ss_hot moved 2 mV |
| a2: a1 with xbnload W 0.7 L 1.5 | 5.03 | 7.70 | 2.80 | follower damping 0.174 at ff_cold, 2.5 to 3.4 uW more |
| a3: a2 with the output pair at today's idle current, xbpout W 9.6 L 0.5, xbnout W 1.33 L 1 | 5.31 | 8.34 | 2.84 | follower damping 0.194 against 0.201 at ff_cold |
| a4: a3 with a 0.61 pF Miller capacitor | not run | 8.28 | 2.90 | lone pulse 3.50% at ff_cold |

a3 went into the second round.

## The second round, set aside

The knee reference, nbias at 0.4 pF and the buffer attempt a3 together, on the same benches by hand,
against the committed first-round pump (tt, ss_hot, ff_cold):

| Figure | Committed | Second round |
|---|---|---|
| gain error | 15.76, 22.07, 7.62% | 15.89, 25.15, 7.30% |
| gain spread | 19.6, 30.3, 9.9% | 19.3, 32.6, 9.5% |
| dummy offset | 12.4, 23.3, 3.3 mV | 5.1, 8.4, 2.9 mV |
| DC mismatch | 2.31, 3.83, 1.60% | 2.31, 3.80, 1.62% |
| lone-pulse mismatch | 4.79, 15.06, 3.11% | 4.40, 5.45, 3.12% |
| rail share and drop (bench/cpump.py --rail) | 0.56, 0.71, 0.45; 372, 319, 436 mV | 0.56, 0.70, 0.47; 407, 300, 706 mV |
| rate to 1.2 V from above the window (bench/cpump_rail_rate.py) | -0.13, -0.10, 0.07 | -0.12, -0.06, 0.00 |
| switch-node share over WN at the lock point (bench/rates.py) | 0.66, 0.74, 0.92 | 0.59, 0.34, 0.58 |
| dummy follower over WN2 | 2.06, 1.71, 3.42 | 2.12, 1.27, 3.15 |
| dummy follower damping | 0.35, 0.23, 0.02 | 0.42, 0.48, 0.40 |

The lock setting now reaches 1.2 V from 1.45 V at 0.49 to 0.59 of Ip·error·Fref/C at tt, and the least
rate is the wide setting from 1.45 V with 20 ps, where the node still rises. The wider up switch of
the gain attempts raised the least rate to 0.17 to 0.24. The follower at ss_hot is pump two's, whose
step fit leaves 2.2 mV of misfit.

The loop bench under signoff's header on this pump (signoff sim, its own fit) locked at every corner
with pfd1 at 4.3, 4.2 and 2.3 ps, pfd2 at 9.6, 3.9 and 5.5 ps, the split at 6.7, 6.6 and 10.9 ps and
4.85 mW at tt, but the model settled 14.4%, 33.7% and 19.4% off the transistors at tt, ss_hot and
ff_cold (58.0 against 50.7 ns, 84.0 against 62.8 ns, 58.0 against 48.6 ns), where the committed pump
gives 2.2%, 13.3% and 16.7% and the specification's row allows 20%. The transistors climb faster from
the presets, and the model's climb, fitted to a free-node climb deck whose node stalls near 0.31 V at
ss_hot with small errors, is slower. With pump one's fitted shortfall halved the model settles in
70 ns (+11%), and without it in 56 ns. With nbias at 0.2 or 0.3 pF the model came to 78 and 80 ns,
but pump_budget.py stopped on an unsteady charge in the wide setting at ff_cold with either. The
second round was therefore set aside. The cold starts locked at all three corners on it (tt 0.608 us
in band 3 with vc1 falling steadily through band 2, ss_hot 0.416 us in band 1, ff_cold 0.800 us in band
5, each in the model's band, lock held through the drop of wide with dips of -39.9, -52.0 and -25.6 ps).
The next step is a climb model that follows vc rather than the time since the release.

The step fit's floor, the dummy's level with vc held at vss, was an operating point taken after the
step run from that run's state. With the second round's buffer it landed at 1.55 V for pump two at
tt, where a transient from vc 1.07 V dropped to vss settles at 0.13 V, as does an operating point of
its own. The floor now comes from a deck of its own (model/fit.py, floor_deck). The committed fits'
floors (0.104 to 0.153 V) are what that deck gives for the committed pump within 1 mV, so the fits
were not rebuilt.

## The second round, built

The sizing note for a pump with still switch nodes (cpump-still-switch-sizing.md) puts the loop at
about 4.99 mW at tt in band 3 against the 4.9 mW that the plan allows, so the second round is the
committed pump, with the model's climb mended in the same change (model-preset-climb.md). The cell is
that of the second round with one comment corrected. The fits (make fits) and the settled states
(make locks, 1,058 s of CPU at ff_cold) were rebuilt on it.

The signoff run of this change (signoff run signoff/sirdll.toml --only spec, 46 of 61 items, every
miss on the pending list) gives, at tt, ss_hot and ff_cold:

| Figure | First round (CI of 33ca88b) | Second round |
|---|---|---|
| pfd1 error, band 3 at tt | 8.46, 4.14, 7.11 ps | 3.83, 4.16, 4.49 ps |
| pfd2 error | 8.26, 14.78, 21.08 ps | 5.96, 3.97, 6.34 ps |
| split of the halves | 20.19, 27.44, 25.24 ps | 10.82, 6.62, 6.87 ps |
| lock point margin | 0.141, -, - V | 0.154, 0.487, 0.411 V |
| power at tt | 4.930 mW | 4.936 mW |
| kick Q, fn | 0.729, 6.79 MHz at tt | 0.762, 0.716, 0.756; 7.49, 8.72, 7.59 MHz |
| kick residual | 14.6, 20.0, 26.4% | 19.8, 12.6, 29.2% |
| model's kick rates, lock point | 25.0, 8.9, 31.5%; 57.2, 69.9, 115.0 mV | 19.7, 3.4, 25.2%; 32.4, 49.8, 36.0 mV |
| model's settling from the presets | 15.6, 7.5, 13.1% | 4.2, 14.6, 1.2% |
| gain error, gain spread | 15.76, 22.07, 7.62%; 19.6, 30.3, 9.9% | 15.79, 25.17, 7.40%; 19.13, 32.61, 9.48% |
| dummy offset | 12.4, 23.3, 3.3 mV | 5.12, 8.41, 2.86 mV |
| DC and lone-pulse mismatch | 2.31, 3.83, 1.60%; 4.79, 15.06, 3.11% | 2.31, 3.84, 1.58%; 4.39, 5.47, 3.07% |
| rail rate from above the window | -0.13, -0.10, 0.07 | -0.133, -0.059, 0.011 |
| rail drop and share | 372, 319, 441 mV; 0.56, 0.71, 0.45 | 303 mV least, 0.465 least |
| dummy coupling, follower, damping | 0.665, 1.13, -; 2.08, 1.92, -; 0.35, 0.22, - | -, 1.83, 0.394; -, 2.11, 3.12; -, 0.481, 0.381 |

The dummy offset row is met at every corner, and loop two's error at ss_hot. Three rows of the plan
were added to the pump budget bench and miss on this pump: the up current at vc 1.4 V against 0.9 V
(6.2, 15.4 and 4.4% short in the lock setting, 28.1, 41.1 and 16.4% in the wide one, against 2%),
the charge at zero error (within 0.81 fC in the lock setting at tt, 6.2 to 6.8 fC in the wide one,
against 1 fC) and the swing of the switch nodes over a locked cycle (ps 18 to 49 mV and ns 64 to 290 mV
at tt, 366 mV at ff_cold, against 20 mV). At tt the dummy bench's wide-setting fit of node 2 ends on
its damping bound and is refused, so its three rows print nothing there. make coldstart was rerun on this
pump at tt and ss_hot (0.608 and 0.416 us, lock held through the drop of wide with dips of -39.7 and
-51.9 ps, the note on the cold start); ff_cold was not rerun, and its run above was made on ngspice's
default charge tolerance.
