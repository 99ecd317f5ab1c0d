# Varactor well junction

The first PMOS cell (varactor W 1 um, L 2.4 um, bank unit 1.25 x 1.25 um, inverters 0.84 and 1.68 um) met every tuning row with 1 fF of well junction on each node. Computed from the kit's ps2nw junction for the well that the device needs (1.36 x 4.02 um), the junction is 5.6 fF at ss_hot, not 1 fF. The perimeter term of 582 aF/um gives 90% of it, so a bigger device costs little more than a small one. With that junction, the MIM bottom plates and the wire loads of the floor plan in place, band 0 at vc 0.4 V took 285.6 ps a cell at ss_hot, which is 438 MHz against the 660 MHz design target.

## Cause

The well junction and the wiring do not scale with the devices, so a small cell spends most of its drive on them. Scaling the inverters, the varactor and the bank together by 1, 1.5 and 2 gave 285.6, 247.0 and 227.3 ps at ss_hot. That fits 169 ps + 117 ps / k, so the scaled part alone sets a floor of 169 ps, and the inverters must be several times wider before the fixed part falls under 20 ps.

## Fix

The inverters were widened and the rest of the cell was tuned to take the most delay out of band 0 for the least drive. Line power grows with the inverter width, so the total width was held near 8.2 um (2.5 mW for the whole line at the tt lock point). Each step below was run with the quick table (bands 0 to 7 at vc 0.4, 0.5, 0.9, 1.3 and 1.4 V) from sim/line.py, at ss_hot and where given at ff_cold.

| Run | Inverters N/P (um) | Varactor W x L (um) | Unit (um) | Bit 0 switch (um) | Band 0 at 0.4 V, ss_hot (ps) | Step / window, ss_hot | f_low, ff_cold (MHz) |
|---|---|---|---|---|---|---|---|
| A | 0.84 / 1.68 | 1 x 2.4 | 1.25 | 0.42 | 285.6 | - | - |
| D | 2.52 / 5.04 | 3 x 2.4 | 2.28 | 1.26 | 209.9 | 0.555 | 373.7 |
| G | 2.52 / 6.30 | 3 x 2.4 | 2.28 | 1.26 | 193.7 | 0.559 | - |
| H | 2.52 / 5.04 | 2 x 3.6 | 2.28 | 1.26 | 205.5 | 0.541 | - |
| I | 2.52 / 5.04 | 3 x 2.4 | 2.28 | 0.90 | 203.2 | 0.561 | - |
| K | 3.36 / 8.40 | 3 x 3.6 | 2.92 | 1.44 | 185.2 | 0.581 | 370.3 |
| M1 | 2.73 / 5.46 | 2.13 x 3.6 | 2.39 | 0.99 | 194.1 | 0.565 | - |
| M2 | 2.34 / 5.86 | 2.13 x 3.6 | 2.39 | 0.99 | 200.4 | 0.572 | - |
| N2 | 2.73 / 5.46 | 1.6 x 4.8 | 2.39 | 0.66 | 187.7 | 0.563 | 378.7 |

The lessons were:

- A long varactor (L 3.6 and then 4.8 um) has less source and drain junction on the node for its gate area. Beyond 4.8 um the well's perimeter grows faster than the gain.
- Smaller bank switches (0.66 um for bit 0, where the first cell's ratio of switch to MIM would give 1.26 um) put less junction in series with the off units in band 0. The band step changes by under 0.01 of the window.
- For a fixed total width, a P/N ratio of 2 was faster than 2.5 (M1 against M2). K met the target but draws about 3.4 mW in the line, which the 5 mW supply row cannot carry.
- pfet_01v8_lvt as the varactor moves its accumulation edge so far that the fine range collapses (band step 1.9 of the window), and pfet_01v8_hvt is slower everywhere.

N2 is the cell now in cells/dcell.spice, with the wire loads recomputed from the floor plan in the note on the floor plan. The tuning figures are in the note on the PMOS varactor.
