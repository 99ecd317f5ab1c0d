# clkmon: incomplete ramp reset at ss_hot

With 1 um series devices in the two reset paths, the clkmon bench at ss_hot and 400 MHz with 7 uA showed the ramp peaking at 214 mV, against 114 mV at tt. Each reset pulse lasts about three inverter delays, and at ss_hot the triode resistance of the two stacked devices left part of the charge on the ramp capacitor, so a residue built up from edge to edge.

The margin to the detector threshold was still large, but the residue depended on corner and frequency. We doubled the reset devices to 2 um. The same bench then gave a 63 mV peak at ss_hot with 7 uA, and the ramp starts each stop from near 0 V.
