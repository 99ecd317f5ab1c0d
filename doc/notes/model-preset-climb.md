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
