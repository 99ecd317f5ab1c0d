# wincmp: inverted low-side flags

In the first wincmp netlist the set-reset latch behind each PMOS-input comparator was a NOR latch with its inputs crossed. The output that rises when the filter voltage is the lower one reset the flag instead of setting it. The wincmp bench at tt (vc1 = vc2 swept from 0.35 to 1.45 V) showed mlo, v1lo and v2lo low below their taps and high above them.

The NOR latch now takes the comparator output that rises for a low input on the gate that sets the flag, and the other output on the gate that clears it. The same sweep then gave mlo tripping at 0.499 V and v1lo, v2lo at 0.399 V.
