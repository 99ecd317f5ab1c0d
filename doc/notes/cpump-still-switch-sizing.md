# Sizing of a pump with still switch nodes

We sized the up and down paths of a pump whose steering switches stay saturated, with their gates
swinging between an off level and an on level taken from replica rails, before building any deck
of the cell. The power sum does not close inside 4.9 mW at tt, so the pump built is the second
round of the pump note (knee reference, no fixed sink, nbias at 0.4 pF, buffer attempt a3), with
the model mended as the pump note asks.

## Headroom

At ss_hot with 1.71 V and vc at 1.4 V, the source and the up switch share 0.31 V. A source finger at
L 0.5 and gm/ID 15 (0.48 uA/um, pfet table at L 0.5) carries its 4.67 uA share in about 10 um, so the
48 fingers of one setting come to about 460 um. Its current rises 6% from 0.4 to 0.9 V of drain
voltage at every corner (a source finger against its own diode, swept at tt, ss_hot with 1.71 V and
ff_cold), so its knee is set by its output conductance and not by weak inversion, and it keeps its
current within 2% for as long as ps stays put. Placing ps 0.17 V under the supply leaves the switch
0.26 V at vc 1.3 V, the highest lock point the margin row allows, and so a saturation voltage of at
most about 0.2 V. That is gm/ID 10 or more, 52 um at L 0.15 and about 54 um at L 0.2.

## Share of a still ps

A saturated switch still moves its source when its drain moves, by the slope dVs/dVd below, so ps
steps by that slope times vc less the off level at every change of path. The charge it carries is
C_ps times that step, so the share is C_ps times the slope. With the 460 um source the junctions on
ps come to about 100 to 200 fF, against the 6 fF of share that the coupling row allows at tt.

`python3 sizing/switch_charge.py --corner tt` gives, for 224 uA, ps at 1.63 V and ns at 0.17 V:

| Switch | L (um) | W (um) | Vgs on (V) | Vgs off, 1e-4 (V) | Turn-on charge, reduced swing (fC) | To the rail (fC) | dVs/dVd |
|---|---|---|---|---|---|---|---|
| pfet | 0.15 | 40 | 0.868 | 0.220 | 21.4 | 31.8 | 0.116 |
| pfet | 0.18 | 48 | 0.960 | 0.360 | 25.8 | 44.0 | 0.052 |
| pfet | 0.2 | 54 | 0.992 | 0.415 | 29.9 | 54.0 | 0.041 |
| pfet | 0.25 | 66 | 1.040 | 0.503 | 39.9 | 78.5 | 0.026 |
| nfet | 0.15 | 20 | 0.810 | 0.388 | 8.6 | 18.0 | 0.049 |
| nfet | 0.2 | 20 | 0.840 | 0.424 | 10.5 | 22.0 | 0.026 |

The off level is where the off switch passes 1e-4 of the current, because the off up switch leaks
into vc for the whole period and 1e-3 would already move the static error by about 2 ps. At L 0.15
the pfet's share is 12 to 23 fF, two to four times the budget, so the up switch must be 0.2 to 0.25 um
long (4 to 8 fF and 2.6 to 5.2 fF), and the dn switch 0.2 um.

## Power at tt

Each switch turns on and off once a cycle at lock, so each polarity draws twice its turn-on charge
a period from its off rail into its on rail. The loop at tt draws 4.930 mW in band 3 (CI's run of
commit 33ca88b). The first-round pump draws 519 uW at the lock width with vc at 0.9 V (the lock deck
of bench/cpump.py at tt), so the rest of the loop takes 3.892 mW.

| Part of one pump, lock setting | Current (uA) | Power (uW) |
|---|---|---|
| steered current and its reference finger | 229 | 412 |
| switch gates, pfet 54 um at L 0.2 and nfet 20 um at L 0.2, reduced swing at both ends | 40 | 73 |
| four rail drivers and their first stages, estimated | 15 | 27 |
| four on and off rails, followers and references at about 1 uA each | 8 | 14 |
| off level, class AB follower and its bias | 5 | 9 |
| matching replica and amplifier | 7 | 12 |
| sum | 304 | 547 |

Two such pumps put the loop at 4.99 mW at tt in band 3, and at about 4.90 mW in band 2, where the line
draws about 0.09 mW less. The 0.25 um up switch that the share row prefers adds 18 uW a pump (5.02 mW).
With the off levels at the supplies instead of the reduced ones the gates alone take 137 uW a pump.
Neither setting stays inside 4.9 mW at tt, and the band-3 figure leaves no margin under the
specification's 5 mW.

## Decision

The second round of the pump note is built instead. It keeps the dummy buffer and its follower
inside the loop, so the coupling, follower and damping rows and the rail rate stay open on the
pending list with its figures. The still-switch sizing above stands for a later pump, once about
0.1 mW is found elsewhere in the loop at tt (for example a start-up that ends in band 2).
