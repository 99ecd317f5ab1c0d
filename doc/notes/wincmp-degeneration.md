# wincmp: degeneration resistors and the loop's operating point

The mean comparators first had a 20 kΩ res_xhigh_po unit (w 0.35, l 3) under every input device. In the closed-loop deck at tt, the operating point of the mean-above comparator put its degeneration nodes at 93 to 121 V for start voltages of 0.8, 1.0 and 1.6 V. The mean-below comparator showed the same fault at −226 V.

The cause is the kit's model of the xhigh_po resistor. Its body resistance is scaled by 1 − bp2 + bp2·sqrt(1 + (bq2·|V|·Efac)²) with bp2 = −0.1228. For a 3 µm unit this factor falls through zero at about 20 V across the body, so past that point the resistor is negative and supplies power. While the clock is low the tail is open, so the degeneration nodes have no DC path and the solver could settle in that region.

Three changes were tried, each checked with the loop's operating-point deck at start voltages from 0 to 1.6 V:

- Holding the open tails at a rail while the clock is low cleared the mean-below comparator, but the mean-above one still failed at 0.8, 1.0 and 1.6 V.
- Triode MOS in place of the resistors cleared every operating point. However, the wincmp bench at tt then failed 5 of its 63 checks, because the mean with vc1 and vc2 0.3 V apart tripped at 0.43 V instead of 0.5 V. The triode resistance follows the input voltage, so the two pairs no longer add linearly.
- res_high_po units of the same value (w 0.35, l 17) are a linear resistor in the kit's model. Every operating point is then inside the rails at tt, ss_hot and ff_cold. This is the cell as it stands. The sweeps of the wincmp bench at tt (bench/wincmp.py --corner tt --part sweeps) then passed all 54 checks, with the mean tripping at 0.504 and 1.309 V when vc1 and vc2 are 0.3 V apart. The sweeps at ss_hot and ff_cold, the held cases and kickback were not run again after this change.

The reference ladder keeps its xhigh_po units. Each carries about 0.1 V and always has a DC path.
