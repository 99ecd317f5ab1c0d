# PMOS varactor for the delay cell

Each inverter output of the delay cell is loaded by a pfet_01v8 in accumulation. Its gate is on vc, its n-well is on the node, and its source and drain are on vss. The channel cannot invert, because the holes would have to come from a junction that is always below the gate, so the capacitance rises with vc at every node level and the delay rises with vc in every band. The port list is unchanged.

| Device | Size | Reason |
|---|---|---|
| xn1, xn2 | W 2.73 um, L 0.15 um | band 0 at vc 0.4 V under 189 ps at ss_hot, against the fixed well junctions |
| xp1, xp2 | W 5.46 um, L 0.15 um | 2:1, faster than 2.5:1 for the same total width |
| xvx, xvout | W 1.6 um, L 4.8 um | fine range for a band step near 0.56 of the window at ss_hot; a long device has less source and drain junction for its area |
| MIM units | 2.39 x 2.39 um, 1, 2 and 4 a bit on each node | band step |
| bank switches | 0.66, 1.32 and 2.64 um | small drains, since their junctions sit in series with the off units in band 0 |

Each varactor sits in its own n-well, separate from the vddl well of the inverter PMOS. The well's junction to the substrate (9.0 fF), the wiring of x, out and vc, and the bottom plates of the bank are estimated loads in the netlist, computed in the note on the floor plan. They leave when the line is drawn. The note on the well junction records how the sizes were reached.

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

We ran the line delay table from sim/line.py at tt with each candidate in place of the NMOS cell, over bands 0, 3 and 7, with the NMOS cell's inverters and bank. Cell delays in band 3 (ps) are given below. The row of the NMOS cell that this one replaced comes from its full table, with vc 0.65 and 1.15 V interpolated.

| varactor | vc 0.4 | vc 0.65 | vc 0.9 | vc 1.15 | vc 1.4 |
|---|---|---|---|---|---|
| NMOS, W 2.8 L 1 (earlier cell) | 255.3 | 269.4 | 292.1 | 320.4 | 352.0 |
| pfet_01v8, gate on node, bulk vddl, W 2.8 L 1 | 257.0 | 257.2 | 258.5 | 267.6 | 289.9 |
| pfet_01v8_lvt, same, W 2.8 L 1 | 255.6 | 256.4 | 265.5 | 288.8 | 319.4 |
| pfet_01v8_lvt, same, W 2.8 L 0.35 | 228.3 | 229.9 | 236.7 | 246.7 | 258.5 |
| pfet_01v8, gate on vc, S/D and bulk on node, W 2.8 L 1 | 313.7 | 316.7 | 330.4 | 353.5 | 378.5 |
| pfet_01v8, accumulation, W 2.8 L 1 | 297.2 | 319.1 | 344.3 | 371.2 | 396.9 |
| pfet_01v8, accumulation, W 2 L 1 | 272.7 | 288.4 | 306.5 | 325.9 | 344.4 |
| pfet_01v8, accumulation, W 1 L 2 | 263.6 | 279.2 | 297.2 | 316.7 | 335.4 |
| pfet_01v8, accumulation, W 1 L 2.4 | 272.1 | 290.8 | 312.5 | 335.9 | 358.3 |

The inversion forms with the bulk on vddl gain under 2 ps a cell between vc 0.4 and 0.65 V. The shorter lvt device lowers the threshold, but its gate area is too small to give a useful range. The accumulation form gains between 15 and 29 ps a cell in every quarter of the range.

The accumulation device carries more fixed load than the NMOS form, because its depletion capacitance is a quarter or less of its accumulation capacitance. For the same gate area, a narrow and long device has less junction on the node.

## Tuning figures

The tuning bench was run at the three corners on the schematic (`signoff sim signoff/sirdll.toml tuning --corner tt,ss_hot,ff_cold -j 3`, run folder build/line/signoff_tuning). doc/plots/tuning.png shows the tables.

| Corner | f_low (MHz) | f_high (MHz) | Least overlap (%) | Worst band step (V) | Step / window |
|---|---|---|---|---|---|
| tt | 275.4 | 807.2 | 59.5 | 0.383 | 0.48 |
| ss_hot | 203.8 | 666.7 | 50.5 | 0.446 | 0.56 |
| ff_cold | 379.5 | 1003.4 | 66.0 | 0.332 | 0.42 |

f_high at ss_hot is 666.7 MHz with the estimated loads in place, so the schematic keeps 11% over the 600 MHz limit for the drawn line. Cell delays run from 154.9 to 453.9 ps at tt, 187.5 to 613.3 ps at ss_hot and 124.6 to 329.4 ps at ff_cold.

## Lock point at 500 MHz

The lock band and voltage were taken from each full table with vc1 = vc2 (bench/tuning.py --lock at each corner, run folder build/line/lock). The gain of a half is the slope of its four cells' delay at the lock voltage.

| Corner | Band | vc (V) | K, first half (ps/V) | K, second half (ps/V) |
|---|---|---|---|---|
| tt | 2 | 0.866 | 343 | 353 |
| ss_hot | 0 | 1.073 | 423 | 441 |
| ff_cold | 5 | 0.815 | 267 | 274 |

The second half gains about 3% more than the first. The planned 300 ps/V is exceeded at tt and ss_hot.

The start-up climbs from vc = 0 V in the lock band. The delay of one cell in that band is given below (ps), from the same runs. It rises from 0 V at every corner. A further table of every band at vc 0 to 0.4 V in 0.1 V steps (delay_table at each corner, run folder build/line/low) rises in every band at every corner, by at least 2.3 ps a cell a step, so the preset at vss is always the shortest delay. Between 0 and 0.3 V the gain is only 23 to 52 ps/V a cell, against 67 to 106 ps/V at the lock point, so the climb from the preset starts slowly.

| vc (V) | 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.6 | 0.8 | 1.0 | 1.2 | 1.4 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, band 2 | 195.8 | 198.4 | 202.0 | 207.2 | 213.5 | 228.0 | 244.3 | 261.9 | 279.3 | 295.5 |
| ss_hot, band 0 | 173.0 | 175.3 | 178.2 | 182.1 | 187.5 | 202.7 | 221.4 | 242.1 | 263.8 | 285.1 |
| ff_cold, band 5 | 207.8 | 210.4 | 214.4 | 219.2 | 224.4 | 236.0 | 249.0 | 262.7 | 275.9 | 288.1 |

## Control node capacitance

Each control node sees the gates of eight varactors (four cells) and the estimated vc wiring of those cells (4 x 2.85 fF). The same runs ramped vc1 and vc2 together from 0 to 1.4 V over 140 ns with the line running at 500 MHz in the lock band, and took the capacitance from each source's charge, averaged over a sliding period (control_capacitance in sim/line.py). vc1 and vc2 agree within 1%, and the table gives vc1 (fF).

| Corner | vc 0 V | vc 0.4 V | vc 0.9 V | vc 1.4 V |
|---|---|---|---|---|
| tt | 135 | 245 | 292 | 334 |
| ss_hot | 120 | 207 | 280 | 322 |
| ff_cold | 153 | 255 | 298 | 340 |

About 11 fF of each figure is wiring. The planned node totals were about 0.4 pF and 0.8 pF, so the varactors alone now take most of the smaller one.

## Duty cycle

The duty bench (clkrx, the line, tapmatch and outbuf into 100 fF, 50% input with 50 ps edges) was run with nominal devices at the three corners (`signoff sim signoff/sirdll.toml duty --corner tt,ss_hot,ff_cold -j 3 --samples 0`, run folder build/line/signoff_duty) and with 20 mismatch samples at tt (`--corner tt --samples 20`, run folder build/line/signoff_duty_mc).

| Run | Band, vc (V) | clk_out duty (%) |
|---|---|---|
| tt, nominal | 2, 0.865 | 50.23 |
| ss_hot, nominal | 0, 1.072 | 50.93 |
| ff_cold, nominal | 5, 0.813 | 50.68 |
| tt, 20 mismatch samples | 2, 0.865 | 48.96 to 51.92 (sigma 0.76) |

The duty deck now carries rshunt = 1 Tohm. Without it the ff_cold operating point fell back to source stepping, which reported a singular matrix at the receiver's node xrx.ip and failed the run. The nominal figures at tt and ss_hot moved from 50.40 and 50.66% without it to 50.23 and 50.93% with it.

## Power

With the line locked at 500 MHz in band 2 at vc 0.863 V at tt, vddl draws 2.49 mW for the line and tapmatch, against 0.71 mW for the NMOS cell in band 1 at vc 0.9 V. Both figures come from the line deck of sim/line.py on the schematic, with the vddl current averaged over the last eight periods of a 20 ns run. The supply row of the last closed-loop run (3.03 mW) would then be about 4.8 mW against its 5 mW limit.

## Open points

- The lock-point gains (267 to 441 ps/V a half) and the control node capacitance (0.21 to 0.34 pF a node between 0.4 and 1.4 V) differ from the plan, so the pumps and filters must be sized again from these figures, and again from the drawn line.
- The first cell's input is about three times the earlier one. With the bench driver of sim/line.py, ref now rises in about 95 ps at tt. The receiver's output stage was sized for 20 fF.
- The line delay tables run down to vc = 0 V and at a shifted vddl with delay_table as before (band 2 at tt with vddl 1.71 V gave 214.8 ps a cell at vc 0 V against 195.8 ps at 1.8 V).
