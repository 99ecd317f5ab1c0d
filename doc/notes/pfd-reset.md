# Detector reset pulse

## What was seen

The first detector had a NAND and three inverters in its reset path and minimum reset devices. In the pfd bench at tt both outputs pulsed for 288 and 278 ps at zero error, against about 150 ps, and the 10 ps difference left -2.2 fC of net charge a cycle.

## Cause

The minimum reset device on each state node was slow against the PMOS pull-up, which stays on until the evaluation node recovers, and the two extra inverters added to the delay. The output widths differed because fbq also drives the arm latch.

## Fix

- Reset path of a NAND and one inverter.
- Reset devices on refq and fbq at 1.26 um.
- A gate load on refq equal to the arm latch on fbq.

The same bench then gave 130 ps on both outputs and -0.18 fC at zero error, tt. With the final pump it gives 128 and 130 ps and -1.39 fC, most of which is the pump's own offset (-2.09 fC for equal ideal pulses in the cpump bench).
