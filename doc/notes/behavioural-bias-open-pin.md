# Behavioural bias: open output pin

In the behavioural cell check (tt) the unused ip2 output was left open and ngspice reported "singular matrix, check node ip2". Gmin and source stepping both failed.

Each output sink was written as 24 uA times tanh(max(v, 0)/0.05). An open pin starts at 0 V, where the max() term has no slope, so the node had no conductance at all.

We dropped the max(), so the sink becomes a small source below 0 V and an open pin settles at vss with a 0.48 mS slope. With the pin loaded by a pump's reference diode the sink is unchanged (24 uA at 1.2 V).
