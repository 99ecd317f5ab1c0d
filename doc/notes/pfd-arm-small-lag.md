# Reference edge counted late at small lags after arm

## Design

After arm the detector ignores reference edges until the first feedback edge. The arm latch (enb) holds the reference flop's clock gate shut and opens it on that feedback edge. The latch and the gate now see ref at two different times:

- The latch decides on refb, one inverter after ref. Its set stack (fb, fbset, refb, refbd) conducts only while refb is still high when fb rises, so a reference edge that comes first closes it.
- The flop's clock (refbd) runs through four more inverters, so the latch has settled before the edge it decided on reaches the gate. The feedback clock runs through the same chain and the two paths stay equal.
- The gate and the hold on refq take eng, a buffered copy of enb, because enb can sit near mid-rail for a while when the decision is close.
- The request held by fbq when ref leads waits for refbd, the reference as the gate sees it, so a release after ref falls cannot produce a clock edge.

The fall of refb (xnrefb, 0.45 um) sets where the decision lies. A reference edge at the same time as the feedback edge or later is counted, and one 20 ps or more before it is ignored.

## What was seen

The race case of bench/pfd.py covered lags of 80 to 160 ps. Extended down to zero lag, the committed cell at tt gave a first dn pulse of 279.3 ps against a steady 139.2 ps at 0 ps, and 171.4 ps against 156.4 ps at 20 ps. The enable reached the reference gate after the reference edge had passed it, so the edge was counted late or, at 0 ps, a whole reset pulse late. A loop run started 60 ps short of the period had lost the edge altogether (the design review, section Review of the first closed loop, L6).

## Attempts

All at tt, with the race case at the lags given (bench/pfd.py --race).

1. Both clock paths delayed by two inverters, latch on the delayed ref. Zero lag was mended (140.6 against 138.7 ps), but reference edges up to 40 ps before the feedback edge were then counted, and one 60 ps before it gave a first dn pulse of 279 ps, neither ignored nor counted cleanly.
2. Set stack on the undelayed refb, held request on the delayed one. A reference edge at zero lag was now ignored (first dn 2135 ps), and one at 20 ps was 11 ps late.
3. Slower refb fall and four delay inverters. Zero lag came out 9 to 14 ps late. In the transient, enb stopped at 0.6 to 0.8 V for 100 to 200 ps after the set stack closed, because the minimum hold stack (xnoai4, xnoai5) was fighting the pull-up that opens when refb falls.
4. Hold stack at 1.26 um, pull-up at minimum width, the gate driven from eng. Zero lag was within 3 ps of the steady pulse at tt and ss_hot. The decision point was then moved with the width of xnrefb (0.42 to 0.6 um) until zero lag and 20 ps reference-first both came out clean at all three corners.

## Reference edge first

When the reference edge comes first by less than a reset pulse, the first pulse after arm cannot have the steady width. The ignored edge leaves dn high until the next reference edge, about a period later. The feedback edge after that falls inside the reset pulse and is lost, so the reference leads from then on. For these lags the bench checks that the first dn pulse spans exactly the first feedback edge to the next reference edge (dn minus up, less that interval, within 10 ps of the offset of the 160 ps case) and that the first up pulse is a clean reset pulse.

## Result

Race case after the fix, bench/pfd.py at each corner, schematic, 500 MHz, one pump as load. Lags are the reference edge after the first feedback edge, negative where the reference comes first.

Feedback edge first (first dn pulse / steady dn pulse, ps):

| lag (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 138.8 / 136.6 | 181.5 / 178.0 | 108.6 / 107.4 |
| 20 | 152.5 / 153.4 | 195.0 / 194.2 | 123.0 / 124.7 |
| 40 | 169.6 / 172.2 | 211.1 / 212.5 | 141.3 / 144.0 |
| 60 | 188.2 / 191.7 | 228.6 / 231.6 | 160.8 / 163.8 |
| 80 | 207.8 / 211.5 | 247.1 / 251.1 | 180.9 / 183.8 |
| 120 | 248.2 / 251.4 | 285.8 / 290.6 | 221.1 / 223.7 |
| 160 | 288.5 / 291.4 | 326.3 / 330.5 | 261.5 / 263.7 |

The first up pulse was within 1.5 ps of the steady one in every case above.

Reference edge first (first dn pulse, interval from the first feedback edge to the next reference edge, and dn minus up less that interval against the offset of the 160 ps case, ps):

| lag (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| -20 | 2115.3, 1981.5, 11.0 against 8.6 | 2156.7, 1981.7, 13.0 against 8.8 | 2086.2, 1981.4, 10.0 against 8.6 |
| -40 | 2096.1, 1961.4, 10.9 against 8.6 | 2137.1, 1961.6, 12.4 against 8.8 | 2067.2, 1961.3, 10.1 against 8.6 |
| -60 | 2077.5, 1941.3, 10.8 against 8.6 | 2118.6, 1941.5, 12.4 against 8.8 | 2048.1, 1941.3, 9.6 against 8.6 |
| -80 | 2058.7, 1921.2, 10.1 against 8.6 | 2100.3, 1921.4, 12.1 against 8.8 | 2027.9, 1921.4, 8.3 against 8.6 |

The decision point lies between -10 and -20 ps at all three corners, so the -20 ps case has the least margin of the listed lags. A run at -10 ps counted the reference edge that came first, against the rule, with first pulses 4 to 9 ps off the steady ones.

The full transfer of the same bench runs, with the detector and its pump, has no dead zone: the charge is linear through zero error with a worst residual of 0.57, 0.63 and 0.65 fC. Over -100 to +100 ps at 500 MHz it gave a gain of -0.2389, -0.2460, -0.2294 fC/ps and an offset of -6.10, -6.67, -2.74 ps at tt, ss_hot and ff_cold, and at zero error up and dn pulses of 132.4 and 136.5 ps, 175.8 and 178.0 ps, 102.1 and 107.4 ps with a net charge of -1.36, -1.53, -0.57 fC.

The arm case still holds at every corner: with arm 100 ps before a reference edge and the feedback edge 600 ps after it, no pulse comes before arm and the first pulse is dn.

These runs had the pump as it stood before its repair for charge from 0 V. With the repaired pump the bench needs 1 TOhm from every node to ground (rshunt) for its operating point, as the loop bench does, and the race case then gave the same figures to within 0.5 ps at all three corners. At tt the full bench was run again with the pump as it then stood in the work tree, which included changes not yet committed: gain -0.2373 fC/ps, offset -6.82 ps, worst residual 0.52 fC, up and dn pulses of 132.4 and 136.5 ps and a net charge of -1.48 fC at zero error. The transfer at ss_hot and ff_cold was not run again with the repaired pump.

A loop run armed with a small error was not repeated here.

At the slow cold crossing the zero-lag case was later found to count the reference edge late, and both clock chains were lengthened to eight inverters. The note "Arm latch at the slow cold crossing" has the change and its figures.
