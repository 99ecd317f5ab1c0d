# Closed loop: stand-ins swapped for transistor cells

We closed the loop first with the behavioural stand-ins of bench/behavioural/ and then swapped in one transistor cell at a time, keeping the earlier swaps. The script is bench/behavioural/swap.sh, which runs bench/loop.py at tt for 60 cycles with --behavioural listing the cells still standing in. Figures are over the last 30 cycles, from the schematic. Steps 0 to 9 ran with wincmp as it was before its degeneration change (see the wincmp note), and steps 10 and 11 ran after it.

| Step | Cell swapped in | Preset band, lock vc | Static error | Error p-p | vc1, vc2 | Power | CPU |
|---|---|---|---|---|---|---|---|
| 0 | none | 2, 0.755 V | +0.04 ps | 9.23 ps | 0.75, 0.76 V | 2.05 mW | 41 s |
| 1 | cfilt | 2, 0.755 V | +0.31 ps | 8.02 ps | 0.75, 0.76 V | 2.05 mW | 41 s |
| 2 | bias | 2, 0.755 V | +0.49 ps | 9.75 ps | 0.76, 0.76 V | 1.93 mW | 45 s |
| 3 | clkrx | 2, 0.755 V | +0.62 ps | 7.40 ps | 0.75, 0.76 V | 1.91 mW | 59 s |
| 4 | outbuf | 2, 0.755 V | +0.09 ps | 6.24 ps | 0.75, 0.73 V | 1.91 mW | 56 s |
| 5 | div8 | 2, 0.755 V | +0.39 ps | 5.61 ps | 0.75, 0.73 V | 1.93 mW | 72 s |
| 6 | clkmon | 2, 0.755 V | +0.16 ps | 9.11 ps | 0.75, 0.73 V | 1.97 mW | 76 s |
| 7 | wincmp | 2, 0.755 V | −0.27 ps | 7.92 ps | 0.75, 0.73 V | 1.97 mW | 198 s |
| 8 | lksamp | 2, 0.755 V | +0.03 ps | 0.10 ps | 0.74, 0.74 V | 2.09 mW | 231 s |
| 9 | tapmatch | 2, 0.640 V | +1.26 ps | 2.93 ps | 0.56, 0.62 V | 2.09 mW | 221 s |
| 10 | dcell | 2, 0.877 V | −1.09 ps | 4.49 ps | 0.91, 0.81 V | 2.52 mW | 237 s |
| 11 | cpump | 2, 0.877 V | −9.90 ps | 5.87 ps | 0.91, 0.78 V | 2.67 mW | 319 s |

What each swap changed:

- Steps 0 to 7 carry 5 to 10 ps of peak-to-peak error. It comes from the stand-in PFD and lock sampler, whose XSPICE bridges see an edge only at the next time point (10 ps at most). The stand-in tapmatch has no restoring pairs either, so the detectors see the line's slow edges. Once the transistor lksamp and tapmatch are in (steps 8 and 9), the error is down to 0.1 to 3 ps.
- wincmp (step 7) tripled the CPU time. That was the xhigh_po degeneration, whose resistance depends on its voltage.
- tapmatch (step 9) moved the lock point, because its restoring pairs and the midpoint inverter load mid and out more than the stand-in did.
- The transistor dcell (step 10) is slower than the stand-in's law at low vc, so the lock point moved up to 0.88 V. Its halves differ, so vc2 sits 0.1 V below vc1. The clock's sharp edge at the line input makes the second half slower, as the tapmatch note explains. Power rose by 0.4 mW.
- The transistor pump (step 11) brought a static error of about −10 ps against the stand-in's ideal currents. Its up/down charge mismatch at 150 ps pulses is 3 to 4%, and its dummy node lags vc.
- The transistor pfd (the full loop) is recorded with the loop's figures in the datasheet.
