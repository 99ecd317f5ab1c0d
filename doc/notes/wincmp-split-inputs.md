# wincmp: mean flags with split inputs in the cold

## Design

The two NMOS-input mean stages (mhi on the 13/18 tap and mcen on the 11/18 tap) now use nfet_01v8_lvt for all four input devices, on the filter nodes and on the tap alike, with the same 0.84 by 0.15 um size and the same 20 kOhm of high_po degeneration. mhi is now qualified by the single-input flags in the same way as mcen: a three-input NOR after its latch clears it while v1lo or v2lo is high. An input below 4/18 of vdd caps the mean at 11/18, below the 13/18 tap, so the rule follows the ladder at every supply. The thresholds and the ladder are unchanged.

## What was seen

At ss_cold (ss, 1.71 V, -40 °C, resistors and capacitors high) 4 of the 17 held cases of bench/wincmp.sp were wrong with the cell of commit 60b742c (the crossings run in the note "Block benches at the crossings"). The inputs are given at 1.8 V and scaled by 0.95, and the outputs are in the order mhi, mcen, mlo, v1hi, v1lo, v2hi, v2lo:

| vc1, vc2 | Got | Expected |
|---|---|---|
| 1.80, 0.00 V | 1001001 | 0001001 |
| 0.00, 1.80 V | 1000110 | 0000110 |
| 1.35, 0.70 V | 0100000 | 0000000 |
| 0.70, 1.35 V | 0100000 | 0000000 |

The new row gave the same four cases before the fix (`signoff sim -j 1 signoff/sirdll.toml wincmpheld --corner ss_hot --at temp=-40 --at vdd=1.71` on the cells of commit f6b1de5, wrong_cases 4). Every case passed at the other crossings and at the three corners.

## Cause

A mean stage compares the summed currents of the two input devices with those of the two tap devices. The sum follows the mean only while both input devices conduct. A device whose gate is near its threshold adds almost nothing, so the stage then reads the larger input alone, and it reads high once that input plus the input threshold passes twice the tap. The threshold of the standard NMOS is highest in the slow cold corner, so the error is largest there:

- With one input at 0 V and the other at 1.71 V, mhi was set although the mean (0.855 V) is far below its tap (1.235 V). The single-input flags cleared mcen and mlo in this case, but nothing cleared mhi.
- With vc1 at 1.28 V and vc2 at 0.665 V, the mean (0.974 V) is 71 mV below the centring threshold (1.045 V), but vc2 was too close to the threshold of its device to add its share, and mcen was set. v2lo is not set at 0.665 V, so the qualification cannot help here.

## Fix

- mhi is cleared by v1lo or v2lo, as mcen already was.
- The input devices of the two NMOS mean stages are nfet_01v8_lvt, whose lower threshold lets the lower input add its share down to a lower voltage. The tap devices are lvt too, so the two sides stay matched and the equal-input trip points stay on their taps.

The PMOS-input mean stage (mlo) was left as it is. Its held cases pass at every corner and crossing, and an input above 14/18 of vdd clears it through v1hi or v2hi.

## Result

The crossings run (`python3 bench/crossings.py --block wincmp`, commit 8f2b243, schematic, the rising equal-input sweeps at each threshold and the held cases) passed at all four crossings, with all 17 held cases right at each. At the corners the held cases and the equal sweeps of mcen and mhi (with v1hi and v2hi) were run with `python3 bench/wincmp.py --jobs 1 --corner C --part cases --part sweeps --sweep equal_centre --sweep equal_high` on commit 8f2b243. All 17 held cases were right at tt, ss_hot and ff_cold as well. The low-side sweeps were not run at the three corners, because the stages behind mlo, v1lo and v2lo are unchanged.

Trip points of the equal-input sweeps (rising, vc1 = vc2, V):

| Setting | Taps (mlo, mcen, mhi, single low, single high) | mlo | mcen | mhi | v1lo | v1hi |
|---|---|---|---|---|---|---|
| ss_cold | 0.475, 1.045, 1.235, 0.380, 1.330 | 0.475 | 1.047 | 1.237 | 0.379 | 1.333 |
| ff_hot | 0.475, 1.045, 1.235, 0.380, 1.330 | 0.473 | 1.047 | 1.237 | 0.379 | 1.334 |
| ss_rclow | 0.475, 1.045, 1.235, 0.380, 1.330 | 0.472 | 1.047 | 1.237 | 0.378 | 1.333 |
| ff_rchigh | 0.525, 1.155, 1.365, 0.420, 1.470 | 0.524 | 1.158 | 1.369 | 0.420 | 1.472 |
| tt | 0.500, 1.100, 1.300, 0.400, 1.400 | not run | 1.104 | 1.303 | not run | 1.403 |
| ss_hot | 0.475, 1.045, 1.235, 0.380, 1.330 | not run | 1.047 | 1.237 | not run | 1.333 |
| ff_cold | 0.525, 1.155, 1.365, 0.420, 1.470 | not run | 1.158 | 1.369 | not run | 1.472 |
Every trip point lies within 4 mV of its tap, against the 50 mV of the bench. Before the change the same sweeps at ss_cold gave mcen 1.047 V and mhi 1.237 V, so the lvt inputs did not move the equal-input trips there.

Note that the held cases and the equal-input sweeps are all that was run. The split sweeps and the kickback part of bench/wincmp.py were not run again with the lvt inputs, so the split shift and the kick figures of the note on the centring threshold are those of the previous cell. The region where a mean flag can still be wrong with one input close to the input threshold and the other far above the tap was not mapped again.
