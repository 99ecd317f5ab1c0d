# Delay cell with lvt NMOS

The delay inverters' NMOS are now nfet_01v8_lvt of 2.1 um, drawn as two fingers of 1.05 um about a shared drain. They give the tt drive of the 2.73 um nfet_01v8 they replace with less gate on the node before. The PMOS stays pfet_01v8 of 5.46 um at 0.15 um. The fixed load of each node is smaller: the varactors are 1.44 x 3.8 um instead of 1.44 x 4.8 um, the bank switches are 0.42, 0.84 and 1.68 um instead of 0.66, 1.32 and 2.64 um, and the MIM units grow from 2.39 x 2.39 um to 2.39 x 2.49 um to hold band 7 long enough at ff_cold. The drawing follows the netlist (note on the drawn delay line), and the varactor well's sidewall junction falls from 8.01 to 7.04 fF a node.

## Line figures

All figures are from the extracted line of commit 5c4b93d, with `signoff sim signoff/sirdll.toml tuning --corner X` at each corner. ss_cold is `--corner ss_hot --at temp=-40 --at vdd=1.71` and ff_hot is `--corner ff_cold --at temp=125 --at vdd=1.71`. The figures before the change are those of the drawn line of commit f6b1de5 (note on the extracted delay line and note on the crossings).

| Corner | f_low (MHz) | f_high (MHz) | Least overlap (%) | Worst band step (V) | Before: f_low, f_high, overlap, step |
|---|---|---|---|---|---|
| tt | 278.7 | 859.3 | 37.3 | 0.589 | 270.1, 774.0, 52.1, 0.453 |
| ss_hot | 200.9 | 689.7 | 22.9 | 0.728 | 198.4, 633.1, 41.3, 0.546 |
| ff_cold | 383.5 | 1058.6 | 47.1 | 0.508 | 364.0, 939.3, 59.8, 0.389 |
| ss_cold | 184.4 | 626.0 | 25.9 | 0.716 | 181.0, 560.5, 44.6, 0.54 |
| ff_hot | 338.5 | 948.6 | 49.0 | 0.453 | 318.3, 843.3, 59.9, 0.36 |

The drawn line's own configuration (`signoff run signoff/vcdl.toml -j 1`, commit 5c4b93d) gives line_range_high at tt, ss_hot and ff_cold and 626.7 MHz for the new row at ss_cold, which fails its 630 MHz. Band 0 at vc 0.4 V now takes 199.7 ps a cell at ss_cold, against 223.0 ps before. The band step grew with the shorter varactor, and at ss_hot it is 0.728 V of the 0.8 V window.

The line's own vddl power at the 500 MHz lock point at tt was measured with a short deck that is not part of the project: the driver of sim/line.py, the extracted line and tapmatch on a supply of its own, 12 periods, the vddl current averaged over the last four, at three voltages about the lock point and interpolated to a delay of one period. The band is the one the loop's search ends in, the lowest whose lock voltage is under the 1.10 V centring threshold.

| Line | Band, vc (V) | Line power (mW) |
|---|---|---|
| commit f6b1de5 | 2, 0.788 | 2.329 |
| commit 5c4b93d | 2, 1.087 | 2.273 |
| commit 5c4b93d, had the search ended in band 3 | 3, 0.608 | 2.358 |

The duty bench with nominal devices (`signoff sim signoff/sirdll.toml duty --corner tt,ss_hot,ff_cold --samples 0 -j 1`, with the tapmatch of the note on the midpoint inverter) gives 50.48, 50.62 and 50.84% at tt, ss_hot and ff_cold. The 20-sample mismatch run at tt (`--corner tt --samples 20 -j 1`) was stopped after 8 samples, which gave 49.86 to 52.04%, so the duty_cycle row is not yet judged on this line.

## Loop numbers

The model bench was run on the new line (`signoff sim signoff/sirdll.toml model --corner X`, commit of the tapmatch in the note on the midpoint inverter). The runs were stopped after the loop numbers and the supply ripple, so the noise estimate and the reset-to-lock runs of these benches were not run. The figures before are those of the note on the extracted delay line.

| Corner | Lock band, vc1, vc2 (V) | K1, K2 (ps/V) | C1, C2 (fF) | Q | fn (MHz) | Supply jitter (ps) | Before: K1, K2, Q, fn |
|---|---|---|---|---|---|---|---|
| tt | 2, 1.118, 1.066 | 268.0, 286.8 | 890.5, 454.5 | 0.689 | 8.26 | 5.42 | 313, 311, 0.732, 8.82 |
| ss_hot | 1, 0.913, 0.848 | 354.4, 352.3 | 949.5, 453.3 | 0.693 | 9.60 | 6.08 | 390, 405, 0.708, 9.57 |
| ff_cold | 5, 0.864, 0.761 | 216.8, 214.6 | 807.7, 425.3 | 0.726 | 9.33 | 4.25 | 254, 265, 0.732, 10.02 |

The half gains fell by 8 to 19% with the shorter varactor. Q and fn stay inside their rows, and the filter units were not changed. The supply-induced jitter at tt rose from 3.45 to 5.42 ps, still under the 10 ps row and the 6 ps stretch target.

## Attempts

The attempts below were netlist experiments on the extraction of commit f6b1de5, with the devices, the well junctions and the units rescaled in the extracted netlist and the wiring left as drawn. The cell delay is that of band 0 at vc 0.4 V at ss_cold.

| Run | Change | Band 0, ss_cold (ps) | f_high, ss_cold (MHz) | f_low, ff_cold (MHz) | Line power at tt (mW) |
|---|---|---|---|---|---|
| 0 | drawn cell of commit f6b1de5 | 223.0 | 560.5 | 364.0 | 2.329 |
| 1 | nfet_01v8_lvt at the same 2.73 um | 205.8 | 607.3 | 401.7 | not run |
| 2 | nfet_01v8_lvt 2.4 um, switches 0.64 of their width, varactor L 4.0 um, units 2.48 um | 195.5 | 639.3 | 393.5 | 2.516 |
| 3 | as 2 with lvt 2.0 um | 209.2 | 597.4 | 360.2 | 2.238 |
| 4 | as 2 with nfet_01v8 2.73 um | 203.5 | 614.3 | not run | 2.362 |
| 5 | as 4 with varactor L 3.6 um | 196.0 | 637.8 | not run | 2.443 |
| 6 | lvt 2.1 um, switches 0.64, varactor L 3.8 um, units 2.44 um | 201.4 | 620.7 | 381.6 | not run |

Run 6 is the cell that was drawn. Drawn and extracted, it gives 626.0 MHz.

What we learnt:

- lvt alone is more drive, not a narrower spread. At the same width it sped band 0 by 8.6% at tt and 7.7% at ss_cold, and band 7 by 9.3% at ff_cold, so f_low passed 400 MHz and the power at lock rises with the drive. Over every inverter sizing tried (lvt NMOS 1.8 to 2.73 um, nfet_01v8 2.73 um, PMOS 5.46 to 7 um) the cell's ss_cold delay stays 1.37 to 1.39 times its tt delay. The PMOS sets that ratio: its saturation current at ss_cold is 0.69 of tt, and 0.45 at half the supply, against 0.87 to 0.89 and 0.78 to 0.79 for both NMOS.
- The well junction is the largest fixed load. Without its 8 fF sidewall band 0 at ss_cold fell from 223.0 to 193.4 ps. 2 fF less on every node gave 215.6 ps, and switches at 0.64 of their width gave 218.5 ps.
- The varactor's capacitance at vc 0.4 V loads band 0 as much as its well does. W 1.2 um instead of 1.44 um gave 208.5 ps, but band 7 at ff_cold lost 5.4%, and the band step grows as the varactor shrinks.
- Over runs 2 to 6, f_high at ss_cold follows the line power at tt, roughly as its 0.58th power. At today's power the curve gives about 626 MHz.
- The tt lock sits in band 2, and a faster cell raises its lock voltage. Once it passes the 1.10 V centring threshold the search ends in band 3 near 0.6 V, which costs about 0.09 mW more (run 5 locked there). The drawn cell puts band 2 at 1.087 V, 13 mV under the threshold.

## Open points

- f_high at ss_cold is 626.0 MHz against the 630 MHz target of 5% over 600 MHz, after the six runs above. More NMOS drive or less fixed load moves the tt lock into band 3 and costs power, and a shorter varactor takes the band step at ss_hot past 0.73 V.
- The band step at ss_hot (0.728 V) is close to the 0.8 V window. The window of the search at 1.71 V is 0.475 to 1.235 V, 0.76 V wide.
- The tt lock voltage of band 2 lies 13 mV under the centring threshold, so a small shift of the line ends the search in band 3 and raises the power by about 0.09 mW.
