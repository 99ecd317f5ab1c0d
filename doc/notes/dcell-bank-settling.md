# Floating plates of the band bank

The first line delay table timed a single rising edge from the DC operating point. In band 0 at tt the four cells to mid took 1836 ps on the first edge and 1347 ps and 1345 ps on the next two, with a 4 ns clock period.

With a switch off, its MIM plate floats at its DC level. On the first falling edge of the node the plate is pushed below vss until the switch's drain junction and channel clamp it, so the whole unit loads the node for part of that edge. After a cycle the plate rides between its clamp and about 1.6 V, and only the small series capacitance is left.

The deck in sim/line.py now drives a periodic clock and times the second rising edge. The second and third edges differ by under 1 ps a cell. Any bench that measures the line from its operating point must let at least one full clock cycle pass first.
