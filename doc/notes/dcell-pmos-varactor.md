# PMOS varactor for the delay cell

The candidate cell (build/varactor/dcell_pmos.spice) loads each inverter output with a pfet_01v8 of W 1 um and L 3 um in accumulation. Its gate is on vc, its n-well is on the node, and its source and drain are on vss. The inverters and the band bank are the same as in cells/dcell.spice, and the port list is unchanged. We tried this form after the PMOS connections named for the cell failed to give gain in the lower half of the control range.

## Capacitance of each form

We ramped the node of a single W 5 um, L 2 um device from 0 to 1.8 V in 1 us at tt and took C from the source current. The figures below include junctions and overlaps and are divided by the gate area (fF/um^2).

| form | node | vc 0.4 | vc 0.65 | vc 0.9 | vc 1.15 | vc 1.4 |
|---|---|---|---|---|---|---|
| pfet_01v8, gate on node, S/D on vc, bulk vddl | 0.1 V | 1.11 | 1.14 | 1.40 | 3.54 | 6.64 |
| pfet_01v8_lvt, same connection | 0.1 V | 1.31 | 1.48 | 4.33 | 7.18 | 7.57 |
| pfet_01v8_lvt, gate on node, S/D and bulk on vc | 1.7 V | 6.97 | 6.04 | 4.29 | 3.14 | 2.55 |
| pfet_01v8, gate on vc, S/D and bulk on node | 1.7 V | 7.02 | 5.42 | 2.76 | 1.92 | 2.12 |
| pfet_01v8, gate on vc, bulk on node, S/D on vss | 0.3 V | 4.62 | 7.42 | 7.97 | 8.35 | 8.61 |
| pfet_01v8, same connection | 0.9 V | 2.11 | 2.53 | 3.56 | 6.78 | 7.70 |

The notes on each form are:

- With the bulk on vddl the source sits 0.4 to 1.4 V below the bulk. The body effect keeps the channel from inverting until vc is near 0.9 V for the lvt device and 1.15 V for the standard one, so C does not move with vc in the lower part of the range.
- With the bulk on vc the device also accumulates while the node is above vc. C at high node levels then falls as vc rises, which works against the inversion gain on the other edge.
- With the gate on vc and source, drain and bulk on the node, the channel inverts while the node is about 0.9 V above vc. The low-C valley only slides with vc, and the upper half of the swing loses C as vc rises.
- With the source and drain on vss the channel can never invert, because the holes would have to come from a junction that is always below the gate. Only the accumulation edge is left, at a node level 0.1 to 0.2 V below vc, and C rises with vc at every node level.

## Line delay with each form

We ran the line delay table from sim/line.py at tt with the candidate cell in place of the current one, over bands 0, 3 and 7. Cell delays in band 3 (ps) are given below. The row of the current cell comes from its full table, with vc 0.65 and 1.15 V interpolated.

| varactor | vc 0.4 | vc 0.65 | vc 0.9 | vc 1.15 | vc 1.4 |
|---|---|---|---|---|---|
| NMOS, W 2.8 L 1 (current cell) | 255.3 | 269.4 | 292.1 | 320.4 | 352.0 |
| pfet_01v8, gate on node, bulk vddl, W 2.8 L 1 | 257.0 | 257.2 | 258.5 | 267.6 | 289.9 |
| pfet_01v8_lvt, same, W 2.8 L 1 | 255.6 | 256.4 | 265.5 | 288.8 | 319.4 |
| pfet_01v8_lvt, same, W 2.8 L 0.35 | 228.3 | 229.9 | 236.7 | 246.7 | 258.5 |
| pfet_01v8, gate on vc, S/D and bulk on node, W 2.8 L 1 | 313.7 | 316.7 | 330.4 | 353.5 | 378.5 |
| pfet_01v8, accumulation, W 2.8 L 1 | 297.2 | 319.1 | 344.3 | 371.2 | 396.9 |
| pfet_01v8, accumulation, W 2 L 1 | 272.7 | 288.4 | 306.5 | 325.9 | 344.4 |
| pfet_01v8, accumulation, W 1 L 2 | 263.6 | 279.2 | 297.2 | 316.7 | 335.4 |
| pfet_01v8, accumulation, W 1 L 2.4 | 272.1 | 290.8 | 312.5 | 335.9 | 358.3 |

The inversion forms with the bulk on vddl gain under 2 ps a cell between vc 0.4 and 0.65 V. The shorter lvt device lowers the threshold, but its gate area is too small to give a useful range. The accumulation form gains between 15 and 29 ps a cell in every quarter of the range.

The accumulation device carries more fixed load than the NMOS form, because its depletion capacitance is a quarter or less of its accumulation capacitance. For the same gate area, a narrow and long device has less junction on the node. Band 0 at vc 0.4 V is the limit at ss_hot, where it must stay under 208 ps. In the three-band run it gave 190.2 ps for L 2.4 um, 199.2 ps for L 2.8 um and 208.1 ps for L 3.2 um. The band step at ss_hot shrinks as L grows, so we settled on L 3 um.

## Tuning figures

The full table (bands 0 to 7, vc 0.4 to 1.4 V in 0.1 V steps) was run at every corner with W 1 um, L 3 um and the bank as it is in cells/dcell.spice. The band step is given in volts and as a share of the 0.8 V window.

| corner | f_low (MHz) | f_high (MHz) | least overlap (%) | band step (V) | step / window |
|---|---|---|---|---|---|
| tt | 224.6 | 755.3 | 61.4 | 0.360 | 0.45 |
| ss_hot | 158.2 | 613.9 | 49.2 | 0.454 | 0.57 |
| ff_cold | 311.3 | 913.4 | 69.9 | 0.293 | 0.37 |

Delay rises with vc in every band and with the band code at every corner. At tt, 500 MHz locks in band 1 near vc 0.86 V, with these cell delays:

| vc (V) | 0.4 | 0.65 | 0.9 | 1.15 | 1.4 |
|---|---|---|---|---|---|
| cell delay (ps) | 204.1 | 227.5 | 254.5 | 283.5 | 311.2 |

The fine range is 107 ps a cell, so one half of the line has a gain of about 430 ps/V at tt. That is higher than the 300 ps/V planned for the loop.

## Open points

- The pfet model leaves out the junction from each n-well to the substrate. With 1 fF added on x and on out, band 0 at vc 0.4 V at ss_hot grew from 203.6 to 215.5 ps, and f_high fell to 580 MHz.
- With that 1 fF in place, a varactor of L 2.4 um and a bank unit of 1.25 x 1.25 um gave f_high 771, 619 and 941 MHz and a band step of 0.46, 0.59 and 0.37 of the window at tt, ss_hot and ff_cold. f_low was 261, 183 and 362 MHz, and the least overlap was 47% or more.
- The well of each varactor sits on a switching node and needs its own n-well, separate from the inverter PMOS wells on vddl.
- vc sees the gates, as in the NMOS form.
