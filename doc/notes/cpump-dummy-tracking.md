# Pump charge after a vc move

## What was seen

In the closed-loop run at tt, 500 MHz, band 2, vc2 moved by 0.9 V in one cycle after arm. For the next 10 cycles the pump delivered almost no net charge, although the detector pulses asked for about -45 fC a cycle. Each time the switches turned off, a kick of about +118 uA cancelled the charge of the pulse. The same pulses fed to a pump whose operating point was set at the final vc gave -40 to -50 fC a cycle.

## Bench

The `--moves` option of bench/cpump.py forces vc with a PWL source. It contains two parts:

- Tracking with both inputs low. vc is ramped at 50 mV/ns between 0.4 and 1.4 V and then stepped by 0.3 V. The bench reports how far dummy and rep lag behind vc.
- Charge after a move. The pump is driven every cycle with 150 ps on up and 350 ps on dn (about -45 fC, as in the loop). In cycle 4, vc moves by 0.1 or 0.5 V within one period. The charge of each of the next 12 cycles is compared with the charge at the new vc in a run without a move (its cycles 1 and 2).

The pump must deliver the charge within 10% from the second cycle after a 0.1 V move and from the tenth cycle after a 0.5 V move.

## Cause

Two effects were found. Both put more current on the dummy node than the buffer can return (4 uA tails).

- The matching loop could not follow vc. rep is a high-impedance node between one source finger and one sink finger, so it could only move after the amplifier had pulled nbias far from its final value. With 1.5 uA tails, a Miller capacitor of 100 fF and the gates of 49 sink fingers on nbias, rep lagged a 50 mV/ns ramp by about 0.8 V, and nbias swung by 100 to 180 mV after a 0.3 V step although its final value hardly depends on vc. While nbias was away from its final value, source and sink differed by several percent of 224 uA.
- Every lone pulse leaves its charge on dummy. A 200 ps lone dn pulse steers 45 fC of source current into dummy, which is 22 uA averaged over a cycle. dummy then drifts until the output conductance of the source and the sink balances the charge. At every switching event ps and ns carry their charge, set by dummy minus vc, into vc. This is most likely the kick the loop showed.

## Partial fix

The Miller capacitor is replaced by a resistor of 147 kohm at tt (xrtie, 125 to 169 kohm over the corners) from rep to vc, and a 100 fF capacitor on nbias sets the dominant pole of the matching loop. rep now follows a vc move through the resistor, so nbias stays close to its final value. Once the loop has settled, only the small residual current described below flows in the resistor. The resistor turns the residual error of the amplifier into a small current difference between the replica fingers, so a lower value gives faster tracking and more mismatch. At 37 kohm the charge mismatch at vc 0.4 V reached 7% at tt, and at 74 kohm it reached 5.5% at ff_cold.

## Results

| figure | tt before | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| rep lag, ramp up and down (mV) | 773, 806 | 70, 120 | 87, 197 | 48, 54 |
| dummy lag, ramp up and down (mV) | 251, 993 | 294, 270 | 375, 433 | 211, 181 |
| worst error after a 0.1 V move (%) | 113 | 45 | 40 | 53 |
| worst error after a 0.5 V move (%) | 265 | 30 | 35 | 42 |
| DC mismatch, vc 0.4 to 1.4 V (%) | 0.84 | 1.31 | 1.69 | 1.19 |
| charge mismatch, 20 and 40 ps (%) | 3.28, 3.66 | 3.71, 3.99 | 2.44, 0.85 | 4.39, 4.76 |
| power at lock, worst vc (uW) | 499 | 499 | 473 | 528 |
| vc current with both inputs low (nA) | 0.01 | 21 | 31 | 17 |

The worst move errors are taken over eight moves, from the second cycle on for 0.1 V and from the tenth cycle on for 0.5 V. Before the fix, four moves at ss_hot and ff_cold gave 110 and 126% for 0.1 V, and 234 and 300% for 0.5 V. The mismatch rows come from the normal run of bench/cpump.py, with the charge mismatch taken as the worst over vc 0.4, 0.9 and 1.4 V.

The resistor has two side effects. A current of up to 31 nA now flows into vc with both inputs low, which is 0.06 fC a cycle. rep adds about 28 fF to the pump's share of the control node at 10 MHz, so the node totals with 3 and 1 filter units come out 1.97 to 2.03 at tt. The charge error after a move still rings, with a period of about 10 cycles.

## Open

The charge is still off by 30 to 53% after a move, which fails both limits. Three runs at tt, with the bench cell edited in build/ only, show where the rest comes from:

- With dummy forced to vc by an ideal source, the error after a 0.5 V move still reached 112% and rang with a period of about 10 cycles. Most of the remaining error therefore comes from the matching loop. Its response to a vc move is underdamped, most likely because the rep pole set by xrtie lies close to the loop's unity-gain frequency.
- A 200 fF capacitor across xrtie removed the ringing but left a slow recovery, with errors up to 65% for the ideal dummy and 84% for the real one.
- Buffer tails four times larger (16 uA each) changed the move errors little.

The lone-pulse charge on dummy adds a drift of its own. At 45 fC a cycle and a fixed vc, the charge at tt drifts from -46.2 to -35.4 fC over 16 cycles.

A fix needs a matching loop that settles in a few nanoseconds without ringing, for example with a larger replica current so that the replica fingers have more transconductance against the nbias capacitance. It also needs a dummy buffer that returns about 25 uA averaged over a cycle. The cell already takes 499 uW at lock at tt, so this cannot be done with class-A tail current within the 500 uW budget. A class-AB buffer output is needed, or a switched sink and source that take the source current off dummy during a lone dn pulse and the sink current during a lone up pulse.

Two earlier attempts were run at tt with the same bench and reverted:

- Dummy capacitor of 0.29 pF and buffer tails three times larger. The ramp lag of dummy rose to 529 mV, because the smaller node runs away faster under the same imbalance.
- In addition, matching amplifier tails three times larger and a Miller capacitor of 50 fF. The matching loop rang, and the charge error swung between -530% and +310%.
