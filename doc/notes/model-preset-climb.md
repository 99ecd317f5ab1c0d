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
0.3 V. The closed transistor loop at tt (band 2, presets released at 4 ns) shows the same: after
80 ns the error is still -149 ps and vc2 is near 0.15 V, while the model locks in about 60 ns.

The cause is the pump's matching loop and dummy buffer at low vc (the design review,
findings L2 and L4), which the pump's repair addresses. Until they settle within a cycle or two of a move,
a model fitted to the held pump cannot agree with transistors on settling from the presets,
and its reset-to-lock figure is optimistic. The comparison has to be repeated with the
repaired pump.
