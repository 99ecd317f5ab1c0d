# wincmp: mean comparators read the larger input

mhi and mlo each compare two input pairs, vc1 and vc2 against two equal taps, with the drains of each side tied together. In the first netlist the input devices sat directly on the clocked tail. The held cases of the wincmp bench at tt gave mhi = 1 for vc1 = 1.5 V with vc2 = 0.9 V (mean 1.2 V), and mlo = 1 for vc1 = 1.8 V with vc2 = 0 V (mean 0.9 V).

At the start of a StrongARM evaluation the inputs work near square law, so each side compares the sum of squared overdrives rather than the sum of gate voltages. The device with the larger overdrive wins even when the mean is on the other side of the tap, and a device below threshold adds nothing at all.

Each input device of the two mean comparators, reference side included, now has its own source resistor of about 20 kOhm (res_xhigh_po, 0.35 um by 3 um) to the tail. The drain currents become close to linear in the gate voltage and the two pairs add. The same held cases then all gave the expected flags at tt. The split sweeps of the bench (vc1 and vc2 0.6 V apart in either order) give the remaining error of the mean trip at each corner.
