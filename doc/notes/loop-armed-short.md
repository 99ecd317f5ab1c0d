# Closed loop armed a little short of the period

The first loop lost pfd2's first reference edge when it was armed 60 ps short of the period at tt and
ss_hot. After the detector's arm latch was mended (see the note on the arm at small lags), the loop
bench was run again from that start: presets open, both nodes held by an initial condition where the
line is 60 ps short, both detectors armed at 4 ns, 100 cycles at 500 MHz
(`bench/loop.py --armed-short 60e-12 --cycles 100`, cells of commit a9943a6 with the receiver as
committed then, schematic).

| Corner | Band, start vc | Locked | Static error | Error p-p, last 32 cycles | vc1, vc2 at the end | Transient CPU |
|---|---|---|---|---|---|---|
| tt | 2, 0.779 V | 1 | 6.87 ps | 3.90 ps | 0.88, 0.89 V | 234 s |
| ss_hot | 1, 0.611 V | 1 | 7.41 ps | 2.50 ps | 0.69, 0.73 V | 231 s |

Neither run shows a lost edge: the error falls from -50 ps at the first edges to within 10 ps in
about 40 ns, with no swing past zero.

The same bench compares the model from that start. The model settled in 108.0 ns at tt (transistors
26.6 ns) and 34.0 ns at ss_hot (52.6 ns). From a 60 ps start the 10% band is only 6 ps wide, and the
model's final error wanders by about 8 ps over 100 ns as its vc2 settles 0.07 V below the transistor
loop's, so the tt figure measures that drift rather than the loop's response. The model's lock point
of loop two is the open item behind it (see the phase model note). The specification's agreement row is
judged from the start-up's own state, the presets, not from this start.
