# Pump charge after a vc move

## What was seen

In the closed-loop run at tt, 500 MHz, band 2, vc2 moved by 0.9 V in one cycle after arm. For the next 10 cycles the pump delivered almost no net charge, although the detector pulses asked for about −45 fC a cycle. Each time the switches turned off, a kick of about +118 uA cancelled the charge of the pulse. The same pulses fed to a pump whose operating point was set at the final vc gave −40 to −50 fC a cycle.

## Bench

The `--moves` option of bench/cpump.py forces vc with a PWL source. It contains two parts:

- Tracking with both inputs low. vc is ramped at 50 mV/ns between 0.4 and 1.4 V and then stepped by 0.3 V. The bench reports how far dummy and rep lag behind vc.
- Charge after a move. The pump is driven every cycle with 150 ps on up and 350 ps on dn (about −45 fC, as in the loop). In cycle 4, vc moves by 0.1 or 0.5 V within one period. The charge of each of the next 11 cycles is compared with the charge at the new vc in a run without a move (its cycles 1 and 2).

The pump must deliver the charge within 10% from the second cycle after a 0.1 V move and from the tenth cycle after a 0.5 V move. The bench prints the worst error of the eight moves in each of these two windows.

## Cause

Two effects put the charge off.

- The matching loop could not follow vc. rep is a high-impedance node between one source finger and one sink finger, so it moved only after the amplifier had pulled nbias away from its final value, and while nbias was away, source and sink differed by several percent of 224 uA. With a resistor from rep to vc (xrtie) rep followed at once, but the amplifier still saw rep lag vc by R·C of the rep node, and the loop rang with a period of about 10 cycles.
- Every lone pulse leaves its charge on dummy (45 fC for a 200 ps lone dn pulse, 22 uA averaged over a cycle). dummy then drifts until the buffer or the output conductance of source and sink returns the charge. At every switching event ps and ns carry a charge set by dummy minus vc into vc.

## Attempts

### 1. Matching loop

The amplifier's vc input now comes through xrtievc, a resistor equal to xrtie, so both inputs lag a move alike and a move leaves no differential error to slew nbias. The capacitor on nbias was raised from 0.1 pF to take the coupling of vc and of the switches. With the dummy forced to vc by an ideal source (an edited copy of the cell in build/, five of the eight moves, tt), the worst errors were:

| nbias capacitor | after 0.1 V moves (%) | after 0.5 V moves (%) |
|---|---|---|
| 0.1 pF, no xrtievc | 25 | 19 |
| 0.4 pF | 6.1 | 9.1 |
| 0.8 pF | 2.5 | 7.7 |

The matching loop no longer rings. The cell keeps 0.2 pF, because nbias must also come down by 40 to 80 mV quickly after the preset (see the note on the climb from the preset), and that value was not run with the ideal dummy. With the class-A buffer of the earlier cell the errors stayed at 20 and 36%, so the dummy had become the larger part.

### 2. Class-A buffer with four times the tail current

Buffer tails of 16 uA each and a 0.47 pF dummy capacitor, with the matching loop of attempt 1 (0.8 pF), gave 8.3% after 0.1 V moves and 14.8% after 0.5 V moves at tt (five moves). The dummy still drifted by up to 160 mV under the steady lone pulse. The extra 24 uA (about 43 uW) would take the cell well past its power budget, so this was not kept.

### 3. Class-AB dummy buffer

The buffer is now two stages. The complementary input pairs drive one node, and an inverter (2 uA idle at vc 0.9 V, able to source 44 uA and sink 60 uA at ss_hot) drives dummy, with a 0.17 pF Miller capacitor and a 22 kohm nulling resistor. The dummy capacitor stays at 1.3 pF. The committed cell gives, over the eight moves:

| corner | after 0.1 V moves, before (%) | after 0.1 V moves (%) | after 0.5 V moves, before (%) | after 0.5 V moves (%) |
|---|---|---|---|---|
| tt | 45 | 29.1 | 30 | 5.6 |
| ss_hot | 40 | 49.3 | 35 | 16.3 |
| ff_cold | 53 | 25.0 | 42 | 20.7 |

At tt the 0.5 V moves now meet the 10% limit, and so do two of the four 0.1 V moves (9.2 and 7.2%). 1.0 to 0.9 V gives 11.5%. The worst 0.1 V move at every corner is 1.4 to 1.3 V, where the source has the least headroom (Ip falls to 172 uA at 1.4 V at ss_hot).

Variants run at tt on five moves, all with the loop of attempt 1:

| variant | after 0.1 V moves (%) | after 0.5 V moves (%) |
|---|---|---|
| 0.29 pF Miller capacitor, 0.47 pF dummy, 4 uA tails | 5.3 | 15.3 |
| 0.29 pF Miller capacitor, 1.3 pF dummy, 8 uA tails | 8.0 | 9.3 |
| 0.17 pF Miller capacitor, 1.3 pF dummy, 6 uA tails (committed) | 9.2 | 5.5 |
| 0.7 pF Miller capacitor, 0.2 pF dummy, 6 uA tails, eight moves | 28.5 | 29.6 |

## Why it stays out of reach

The dummy loop rings slowly. Under a steady 200 ps lone dn pulse at a fixed vc of 1.3 V (tt), dummy rises 80 mV above vc within 10 ns and swings 20 mV below it over the next 30 ns, and the charge follows it from −45.0 to −39.8 and back to −48.8 fC. Most of the move errors above are this wander, which starts with the lone pulses and not with the move. The charge table therefore averages 16 cycles and records the spread with each entry. At tt the spread is at most 4.3 fC for errors up to 100 ps and reaches 41 fC, 30% of the charge, for an 800 ps error at vc 1.3 V.

Most likely the 1.3 pF on dummy, together with the main source and sink that load it, puts the output pole of the two-stage buffer close to or below the Miller loop's unity-gain frequency. A smaller dummy capacitor with a larger Miller capacitor (last row) rang more, so the simple pole picture does not cover it. A buffer whose only high-impedance node is dummy, with an output current that grows with its input (an adaptively biased or class-AB input stage), would make the 1.3 pF the dominant pole and is the next thing to try.

## Other figures

`bench/cpump.py` and `bench/cpump.py --moves`, schematic, committed cell.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| DC mismatch, vc 0.4 to 1.4 V (%) | 1.31 | 1.71 | 1.19 |
| charge mismatch, 20 and 40 ps, worst of vc 0.4, 0.9, 1.4 V (%) | 2.14, 2.25 | 3.14, 1.55 | 2.58, 2.63 |
| power at lock, worst vc (uW) | 508 | 484 | 537 |
| vc current with both inputs low, vc 0.4 to 1.4 V (nA) | 22 | 41 | 17 |
| rep lag, ramp up and down (mV) | 124, 155 | 150, 228 | 112, 123 |
| dummy lag, ramp up and down (mV) | 617, 541 | 705, 612 | 497, 461 |

## With the fixed sink

The fixed sink of the note on the pump at the top rail (commit 37dbc2a) makes the move errors worse.
`python3 bench/cpump.py --moves`, schematic, eight moves:

| corner | after 0.1 V moves (%) | after 0.5 V moves (%) | rep lag, ramp up and down (mV) | dummy lag, ramp up and down (mV) |
|---|---|---|---|---|
| tt | 33.9 | 29.9 | 322, 310 | 919, 856 |
| ss_hot | 53.6 | 36.8 | 365, 421 | 1002, 917 |
| ff_cold | 30.1 | 31.6 | 275, 228 | 746, 713 |

The tie resistors are not the cause: with the fixed sink and xhigh_po ties the rep lag at tt is 308
and 287 mV, against 124 and 155 mV for the cell of commit f6b1de5. The trimmed sink now carries 0.58
of the current at vc 0.9 V (129 of 223 µA at tt), so a move that changes the source's headroom asks for a larger relative step of the
trimmed current, and nbias must slew further through the same 1.5 µA tails. Three times the tail
current of the matching amplifier (an edited copy in build/, tt, four of the eight moves) gave 33.7%
for 1.4 to 1.3 V and 24.2% for 0.6 to 1.1 V, against 33.9 and 29.9% for the committed cell, for
about 11 µW more, so it was not kept.

The target stays open with its best figures from attempt 3 (5.6 to 49%, before the fixed sink). A
matching loop that slews nbias in a few ns, which the rail recovery needs as well, was not attempted.
