# Reference edge lost after arm

## What was seen

The closed-loop run at tt, 500 MHz, band 2, starts with the line 200 ps shorter than one period and arms both detectors at 4 ns. In pfd1 the first feedback edge (outr at 4.38 ns) raised dn1 at 4.58 ns, but the reference edge 160 ps later (refr at 4.54 ns) was not counted. dn1 stayed high for 1.13 ns and a false up pulse followed (up1 from 5.62 to 5.68 ns). pfd2 did the same, with dn2 high from 4.61 to 6.86 ns. vc1 and vc2 moved by 0.3 and 0.9 V in one cycle.

## Cause

The reference side was released by enb, which was derived from fbq, so it fell only after the full clock-to-output delay of the feedback flop. enb also sat in the precharge stack of refset. After the release, refset still had to charge through three PMOS in series before the reference edge arrived, and 160 ps was not enough.

## Fix

The reference flop now stays precharged while it waits. Only its clock is gated:

- refg = NOR(refb, enb) replaces ref inside the flop, and fbg = NOR(fbb, armb) replaces fb on the feedback side so that both clock paths have the same delay.
- enb is a static latch, enb = not((fb.fbset + fbq).refb + en.arm). The fast term fb.fbset releases the clock one gate delay after the feedback edge. fbset is high only after the feedback flop has precharged following arm, so a feedback level that is already present at arm is not taken as an edge.
- refb in the set term keeps the clock closed while ref is high, so releasing it cannot itself produce a reference edge. When ref leads, fbq holds the request until ref falls.
- Dummy gate loads on ref, refset, fbb and refq balance the latch gates on fb, fbset, refb and fbq.
- A first version set the latch from fb.fbset.refb alone. In the pfd bench at tt, with arm high from the start and zero phase error, fb and refb were never high together, so the reference side was never released and dn stayed high. The fbq term fixes this.
- The set-node clear devices (xnrefset1, xnfbset1) are 0.84 um. At 0.42 um, the added latch load on fbset left fbset at 0.8 V after reset at ss_hot, and the feedback flop fired a second time in the same cycle.

## Result

The race case in bench/pfd.py (`--race`) arms both sides 300 ps before a feedback edge and follows it with a reference edge 80, 120 or 160 ps later. The first dn pulse after arm should be as wide as the steady ones that follow.

| corner | lag (ps) | first dn (ps) | steady dn (ps) | first up (ps) | steady up (ps) |
|---|---|---|---|---|---|
| tt | 80 | 212.2 | 213.9 | 121.8 | 122.0 |
| tt | 120 | 251.5 | 253.8 | 121.2 | 121.4 |
| tt | 160 | 291.4 | 293.7 | 121.0 | 121.2 |
| ss_hot | 80 | 256.3 | 255.4 | 161.4 | 161.8 |
| ss_hot | 120 | 291.8 | 294.8 | 160.1 | 160.4 |
| ss_hot | 160 | 330.7 | 334.7 | 159.5 | 159.8 |
| ff_cold | 80 | 183.5 | 185.3 | 93.8 | 93.8 |
| ff_cold | 120 | 223.4 | 225.1 | 93.5 | 93.6 |
| ff_cold | 160 | 263.1 | 265.1 | 93.4 | 93.5 |

The existing arm case still holds at every corner. With arm rising 100 ps before a reference edge and the feedback edge 600 ps after it, no pulse appears before arm and the first pulse is dn. At zero phase error the widths are now 131 and 139 ps at tt (up and dn), 173 and 182 ps at ss_hot, and 101 and 109 ps at ff_cold. The net charge with the pump at zero error is -0.16, +0.26 and +0.28 fC, because the slightly longer dn pulse offsets the pump's own -2 fC. These figures come from a reduced sweep (-100, -20, 0, 20 and 100 ps, and zero error at 400 and 600 MHz), not from the full transfer of bench/pfd.py.

The race case was later extended down to zero lag with either edge first, which changed the arm latch again. The note "Reference edge counted late at small lags after arm" has the present design and figures.
