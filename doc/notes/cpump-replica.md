# Pump replica scaling

The matching loop copies the steered source and sink at 1:48 in a replica branch, so the replica must scale exactly with the main devices.

## What was seen

The first version drew the main source and sink as multi-finger devices (`w=48 nf=24`) beside single-finger replicas (`w=2`). The cpump bench at tt, with up or dn held and vc at 0.9 V, gave 228 uA up against 267 uA down, although the replica branch carried matched currents.

## Cause

The kit model computes its narrow-width threshold terms from the total width it is given, not from the finger width, so a 48 um device with `nf=24` does not behave like 24 copies of a 2 um device.

## Fix

Every scaled device of the steered path is now a multiple (`m=`) of the replica finger, and the replica switches are four minimum fingers in series. The same bench gives 223.9 uA against 223.5 uA at vc 0.9 V, tt.
