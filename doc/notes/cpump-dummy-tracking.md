# Pump charge after a vc move

## What was seen

In the closed-loop run at tt, 500 MHz, band 2, vc2 moved by 0.9 V in one cycle after arm. For the next 10 cycles the pump delivered almost no net charge, although the detector pulses asked for about -45 fC a cycle. Each time the switches turned off, a kick of about +118 uA cancelled the charge of the pulse. The same pulses fed to a pump whose operating point was set at the final vc gave -40 to -50 fC a cycle.

## Bench

The `--moves` option of bench/cpump.py forces vc with a PWL source. It contains two parts:

- Tracking with both inputs low. vc is ramped at 50 mV/ns between 0.4 and 1.4 V and then stepped by 0.3 V. The bench reports how far dummy and rep lag behind vc.
- Charge after a move. The pump is driven every cycle with 150 ps on up and 350 ps on dn (about -45 fC, as in the loop). In cycle 4, vc moves by 0.1 or 0.5 V within one period. The charge of each of the next 12 cycles is compared with the charge at the new vc in a run without a move (its cycles 1 and 2).

The pump must deliver the charge within 10% from the second cycle after a 0.1 V move and from the tenth cycle after a 0.5 V move.

## Cause

Two effects put more current on the dummy node than the buffer can return (4 uA tails).

- The matching loop could not follow vc. rep is a high-impedance node between one source finger and one sink finger, so it could only move after the amplifier had pulled nbias far from its final value. With 1.5 uA tails, a Miller capacitor of 100 fF and the gates of 49 sink fingers on nbias, rep lagged a 50 mV/ns ramp by about 0.8 V, and nbias swung by 100 to 180 mV after a 0.3 V step although its final value hardly depends on vc. While nbias was away from its final value, source and sink differed by several percent of 224 uA.
- Every lone pulse leaves its charge on dummy. A 200 ps lone dn pulse steers 45 fC of source current into dummy, which is 22 uA averaged over a cycle. dummy then drifts until the output conductance of the source and the sink balances the charge. At every switching event ps and ns carry their charge, set by dummy minus vc, into vc. This is the kick the loop showed.

## Fix

The Miller capacitor is replaced by a resistor of about 120 kohm (xrtie) from rep to vc, and a 100 fF capacitor on nbias sets the dominant pole of the matching loop. rep now follows a vc move through the resistor, so nbias stays close to its final value. No current flows in the resistor once the loop has settled. The resistor turns the residual error of the amplifier into a small current difference between the replica fingers, so a lower value gives faster tracking and more mismatch. At about 30 kohm the charge mismatch at vc 0.4 V reached 7% at tt, and at about 60 kohm it reached 5.2% at ff_cold.

## Results

| figure | before tt | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| rep lag, ramp up and down (mV) | 773, 806 | FIX_REP_TT | FIX_REP_SS | FIX_REP_FF |
| dummy lag, ramp up and down (mV) | 251, 993 | FIX_DUM_TT | FIX_DUM_SS | FIX_DUM_FF |
| worst error after a 0.1 V move (%) | 113 | FIX_E1_TT | FIX_E1_SS | FIX_E1_FF |
| worst error after a 0.5 V move (%) | 273 | FIX_E5_TT | FIX_E5_SS | FIX_E5_FF |
| DC mismatch, vc 0.4 to 1.4 V (%) | 0.84 | FIX_DC_TT | FIX_DC_SS | FIX_DC_FF |
| charge mismatch, 20 and 40 ps (%) | 3.28, 3.66 | FIX_Q_TT | FIX_Q_SS | FIX_Q_FF |
| power at lock (uW) | 499 | FIX_P_TT | FIX_P_SS | FIX_P_FF |

The worst move errors are taken from the second cycle on (0.1 V) and from the tenth cycle on (0.5 V). Before the fix the errors at ss_hot and ff_cold were 110 and 126% for a 0.1 V move, and 234 and 344% for a 0.5 V move.

## Open

The charge is still off by about 20 to 40% after a move, which fails both limits. The remaining error comes from the lone-pulse charge on dummy, and it appears without any move as well. At 45 fC a cycle, the charge at tt drifts by about 24% over 16 cycles. To hold dummy within about 20 mV of vc, the buffer must return about 25 uA averaged over a cycle with a time constant near 1 ns. The cell already takes 499 uW at lock at tt, so class-A tails of that size do not fit the 500 uW budget. A class-AB output stage on the buffer is needed, or a switched sink and source that take the source current off dummy during a lone dn pulse and the sink current during a lone up pulse.

These two attempts were run at tt with the same bench and reverted:

- Dummy capacitor of 0.29 pF and buffer tails three times larger. The ramp lag of dummy rose to 529 mV, because the smaller node runs away faster under the same imbalance.
- In addition, matching amplifier tails three times larger and a Miller capacitor of 50 fF. The matching loop rang, and the charge error swung between -530% and +310%.
