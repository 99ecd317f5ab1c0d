# Model against transistors: the climb from the presets

The model's pump table is the charge per cycle with vc held at each level, so it describes a
pump whose matching amplifier and dummy buffer have settled. In the climb from the presets
they have not, and the transistor pump delivers far less than its table.

We drove pfd1 and its pump from the bias cell into five filter units with the node free,
presets released at 4 ns and a steady 290 ps of leading feedback, at tt with the cells as
committed before the PMOS varactor. The same deck with vc held at 0.25 V gives the table's
charge.

| vc | Table, charge a cycle | Table, rise a cycle (about 735 fF) | Free node, rise a cycle |
|---|---|---|---|
| 0.1 V | 83 fC | 0.11 V | 0.045 V |
| 0.25 V | 69 fC | 0.094 V | 0.014 V |
| 0.7 V | 68 fC | 0.093 V | 0.06 V |

The held run at 0.25 V itself loses 14% of its charge over seven cycles (66 to 57 fC) as its
dummy node sinks from 0.26 to 0.16 V, so the table, which measures the second cycle at each
error, is already a little high at low vc.

In the free run nbias starts at 0.94 V, where the preset left the matching amplifier, and falls
at about 5 mV/ns to 0.82 V at vc 0.3 V, against 0.77 V held at 0.25 V, so the sink is too
strong during every reset pulse. The dummy node stays near 0.06 to 0.09 V while vc climbs to
0.3 V. The closed loop shows the same.
At tt with the PMOS varactors (cells of commit b1fe093, pump before repair), band 2, presets
released and detectors armed at 4 ns:

| Time | Error, transistors | Error, model | vc1, vc2, transistors | vc1, vc2, model |
|---|---|---|---|---|
| 2.6 ns | -396 ps | -434 ps | 0.00, 0.03 V | 0.00, 0.00 V |
| 12.6 ns | -353 ps | -327 ps | 0.25, 0.30 V | 0.33, 0.40 V |
| 22.6 ns | -368 ps | -172 ps | 0.28, 0.16 V | 0.63, 0.59 V |
| 42.6 ns | -341 ps | -36 ps | 0.39, 0.18 V | 0.84, 0.78 V |
| 82.6 ns | -89 ps | -1.5 ps | 0.95, 0.53 V | 0.89, 0.84 V |
| 142.6 ns | +10.5 ps | -1.2 ps | 0.95, 0.84 V | 0.88, 0.85 V |

Settling to 10% of the step took 88.6 ns on transistors and 34.0 ns in the model, 62% short,
against 17% short for the same loop started 200 ps from lock at 0.56 V (the phase model's
note). vc2 on transistors rises to 0.30 V, falls back to 0.16 V and climbs again only after
vc1 has passed 0.5 V.

The cause is the pump's matching loop and dummy buffer at low vc (the design review,
findings L2 and L4), which the pump's repair addresses. Until they settle within a cycle or two of a move,
a model fitted to the held pump cannot agree with transistors on settling from the presets,
and its reset-to-lock figure is optimistic. The comparison has to be repeated with the
repaired pump.

## With the repaired pump

The same start was run again with the repaired pump and detector and four filter units on
vc1 and one on vc2 (cells of commit 89c5301), against the fit that the model bench made from
those cells.

| Time | Error, transistors | Error, model | vc1, vc2, transistors | vc1, vc2, model |
|---|---|---|---|---|
| 2.6 ns | -394 ps | -434 ps | 0.00, 0.06 V | 0.00, 0.00 V |
| 12.6 ns | -355 ps | -270 ps | 0.31, 0.26 V | 0.38, 0.54 V |
| 22.6 ns | -282 ps | -136 ps | 0.51, 0.38 V | 0.64, 0.68 V |
| 42.6 ns | -87 ps | -36 ps | 0.83, 0.72 V | 0.83, 0.80 V |
| 72.6 ns | +7.4 ps | -11.1 ps | 0.92, 0.88 V | 0.88, 0.82 V |
| 302.6 ns | -6.9 ps | -7.9 ps | 0.88, 0.89 V | 0.89, 0.82 V |

The loop deck ran once with the loop bench's node shunt (rshunt=1e12) and once with
gminsteps=0 instead, with the same errors to 0.1 ps. Settling took 42.6 ns on transistors and 32.0 ns in the model, 25% short, against 62% before
the repair. The static error now agrees (-7 against -8 ps). The model still climbs faster in
the first 20 ns, most of all on vc2, and the transistor loop overshoots by 7 ps where the
model does not, so the model row (20%) is not met from this start yet.

The pump alone shows part of it. Driven by pfd1 with a steady 200 ps of leading feedback into
four filter units, the repaired pump lifts its free node by 0.03 to 0.06 V a cycle between
0.2 and 0.4 V, where its held table gives about 0.07 V, so in motion it still delivers a half
to two thirds of its held charge at low vc.

The model now reduces the table's charge by a lag of each pump fitted from a climb bench at
every corner. The bench, the attempts and their figures are in model-agreement.md.

## Climb operating point under hsa mode

The sign-off run of commit 70c101a stopped the climb deck at ss_hot in both the model and the loop bench ("Timestep too small" at 59 ns, at the body of the pump's xfloorvc). Its operating point had the free node vc1 at -0.72 V, the state that the 1 Tohm shunt on every node had removed before. The bias's new wide leg changed the operating-point solve enough to bring it back. The fits made with `make fits`, outside signoff's hsa compatibility mode, had found the node at vss.

The climb deck now carries `.nodeset v(vc1)=0`. The presets are closed at the start, so vss is where the node is. Run by hand in the failed run's folder with its .spiceinit, the deck then finds vc1 at 0.024 V and runs to its end (4,078 points); without the nodeset it repeats the failure.

## Climb of the second-round pump

With the second-round pump (knee reference, no fixed sink, nbias at 0.4 pF) the model, fitted as
before on a climb whose feedback led by -300, -200, -150, -100 and -60 ps for six cycles each,
settled 17.0% (tt, band 3), 40.1% (ss_hot) and 15.3% (ff_cold) slower than the transistors from the
presets (78, 88 and 56 ns against 66.7, 62.8 and 48.6 ns, bench/loop.py --alone --cycles 80 on the
fits of make fits, 80 cycles from the presets). The specification's row allows 20%.

The transistor loop's own shortfall at ss_hot, read as the rise of each node times its node total
against the held table at the cycle's vc and error, builds to about 40 fC a cycle on vc1 (30 fC on
vc2) within 15 ns of the release, holds to about 30 ns and has gone by 55 ns. In the stepped climb at
ss_hot the node sat for 24 ns near 0.35 V with errors of -200 and -150 ps, the dummy trailed vc by
170 to 190 mV, and the shortfall still came to 4 to 8 fC a cycle between 45 and 65 ns. The fitted
exponential (ss_hot pump one 428 fC, tau 16.4 ns, rise 70.8 ns; pump two tau 49 ns) carried that
tail into the model, which then trailed the transistors only after 40 ns, once both had climbed past
0.6 V together.

Each attempt below was worked by hand on the fits' climb decks and the --alone step decks, with the
model run from the same presets. The rows give the model's settling against the transistors' 66.7,
62.8 and 48.6 ns.

| Attempt | tt | ss_hot | ff_cold | Outcome |
|---|---|---|---|---|
| a1: the committed exponential on the stepped climb | +17.0% | +40.1% | +15.3% | ss_hot over the row |
| a2: shortfall against vc's climb since the release, not time | 126 ns | 70 ns | 76 ns | 4 to 34 fC a cycle left at the lock points, refused |
| a3: shortfall against the pump's charge delivered since the release, alone or with time | +26 to +32% | +37 to +40% | +19 to +36% | no better than a1 |
| a4: dummy follower limited to a slew rate, its share, no shortfall term | -31 to +29% at 15 to 5 mV/ns | +27% at 10 mV/ns | -26 to +23% at 25 to 8 mV/ns | the dummy's own slew in the climb rose from 2 to 36 mV/ns, so no one rate fits |
| a5: the feedback of the climb following the model's own climb, exponential kept | +5% | +34% | +3% | ss_hot over the row |
| a6: as a5, with a shortfall that builds up, holds and ends | -7.0% | +14.6% | -1.2% | kept |

So the climb deck now leads its feedback by the model's own pfd1 error of its first 30 cycles from
the presets (the fit's line, pump and node tables, with no shortfall or dummy terms, halved for pump
two), and the shortfall is charge·min(t/rise, 1)/(1 + exp((t − end)/width)), fitted on grids of end,
width and rise. The fits of make fits on this form give pump one 45.1 fC ending at 24.6 ns (tt),
41.8 fC at 32.8 ns (ss_hot) and 67.7 fC at 8.7 ns (ff_cold), with an rms misfit of 1.4 to 4.8 fC.
The model's climb still follows the time since the release, because the transistor shortfall is
itself bounded in time in the loop. The attempts that tied it to the pump's state (a2 to a4) left
a shortfall at lock or needed a slew rate that the climb does not show.
