# Pump power

## What was seen

The first pump used a 10 uA reference, a 1:24 replica, 24 um switches and 228 uA of steered current. The cpump bench at tt gave 483 uW idle and 610 uW with both outputs pulsing at 500 MHz, against 500 uW.

## Cause

The steered current alone costs 430 uW at 1.8 V, so the reference, the replica, the amplifiers and the switch drivers share about 70 uW. Charging the switch gates twice a cycle took more than that.

## Fix

- Reference and replica at 5 uA each (1:48).
- Switches of 12 minimum fingers, with the drop they add followed by the replica.
- Amplifier tails of 1.5 uA, except the dummy buffer at 4 uA.
- Pump reference 5.0 uA at tt from bias, so the steered current is 224 uA.

The cpump bench at tt then gave 446 uW idle and at most 499 uW at lock.

## Class-AB dummy buffer

The two-stage dummy buffer (see the note on the pump charge after a vc move) has 6 uA tails and an output inverter that idles at about 2 uA. The cpump bench at tt now gives 455 uW idle and 502, 508 and 484 uW at lock with vc at 0.4, 0.9 and 1.4 V, so the cell is 8 uW over 500 uW. A class-A buffer that returns the lone-pulse charge would need about 24 uA more.
