# wincmp: centring threshold

The band search steps the band while the mean of vc1 and vc2 lies above a centring threshold, so that it stops with the mean within about half a band step of the window's centre (the architecture, section Start-up and calibration). wincmp compares the mean with that threshold in a fourth clocked comparator, and the result is the output mcen (high when the mean is above the threshold).

## Threshold

The threshold is the ladder tap at 11/18 of vdd, 1.1 V at 1.8 V, which is 0.2 V above the centre of 0.9 V. The band step is about 0.36 V at tt, 0.45 V at ss_hot and 0.3 V at ff_cold, so 0.2 V is half the step at tt to within a tap and lies between half the step at the other two corners. The neighbouring taps would put it 0.1 or 0.3 V above the centre. A step down from a mean just above 1.1 V lands at 0.65 V or more at every corner, still inside the 0.5 to 1.3 V window. Like the other taps, the threshold scales with vdd.

## Circuit

The comparator is a copy of the mean-above-1.3 V stage: a StrongARM stage with vc1 and vc2 on one side and two devices on the tap on the other, about 20 kOhm of high_po poly under every input device, inverters to a NOR latch, and 0.5 pF of MIM on the tap. The clock buffer's second stage was widened to 3.0 and 1.5 um because it now drives four NMOS tails.

## Mean flags with one input cut off

A mean stage adds the two inputs linearly only while both input devices conduct. With one input near 0 V its device is off, and the stage then compares the other input alone. The held case vc1 = 1.8 V, vc2 = 0 V (mean 0.9 V) read mcen = 1 at tt, ss_hot and ff_cold with the bare stage. The same case read mlo = 1 at ff_cold, a fault that was already present in the committed cell. Each of these two flags is now qualified by the single-input flags in a three-input NOR after the latches:

- An input below 0.4 V caps the mean at (1.8 + 0.4)/2 = 1.1 V, so v1lo or v2lo clears mcen.
- An input above 1.4 V puts the mean above 0.7 V, so v1hi or v2hi clears mlo.

Both rules follow the ladder, because every tap is a fixed fraction of vdd.

The qualification leaves one region where mcen can still read high with the mean below the threshold: one input between 0.4 V and about 0.65 V while the other is above about 1.55 V. vc1 = 1.6 V with vc2 = 0.55 V (mean 1.075 V) read mcen = 1 at tt. The inputs are then about 1 V apart, far beyond the 0.13 V split that the loops hold at lock, and v1hi or v2hi is high, so the search should not act on mcen while any single-input flag is set.

At the slow cold crossing mhi was later found to need the same qualification, and the NMOS mean stages were given lvt inputs. The note "wincmp: mean flags with split inputs in the cold" has the change and its figures.

## Figures

bench/wincmp.py, schematic, clk at 62.5 MHz through 50 Ohm, each output loaded by a kit inverter. The mean is swept by 3 mV a comparison, so hysteresis below 3 mV does not show. The threshold is the mean of the rising and falling trips with vc1 = vc2, the offset is taken from the tap at the corner's vdd, and the split shift is the worst change of the rising trip with vc1 and vc2 0.4 V apart, in either order.

| Corner (vdd) | Tap | Threshold | Offset | Hysteresis | Split shift |
|---|---|---|---|---|---|
| tt (1.8 V) | 1.100 V | 1.104 V | +3.7 mV | -0.1 mV | -9.1 mV |
| ss_hot (1.71 V) | 1.045 V | 1.047 V | +1.8 mV | -0.1 mV | -13.4 mV |
| ff_cold (1.89 V) | 1.155 V | 1.157 V | +2.4 mV | -0.1 mV | -3.0 mV |

The split shift is negative at every corner: with the inputs apart, the stage reads a mean slightly above the true one, as the square-law remainder of the degenerated devices favours the larger input. Commands: `bench/wincmp.py --corner tt --jobs 1` (every part), and at ss_hot and ff_cold `--part cases` and `--part sweeps` with the five centre sweeps.

The held cases (17 pairs of vc1 and vc2, among them 1.8 and 0 V, 1.5 and 0.9 V, 1.7 and 0.7 V, 1.35 and 0.95 V and 1.35 and 0.7 V, each in both orders, scaled with vdd) gave the expected seven flags at tt, ss_hot and ff_cold.

At tt the whole bench passed (115 checks), and the trip points of the other six flags are within 1 mV of the figures in the datasheet: mlo 0.499 V, mhi 1.303 V, v1lo and v2lo 0.399 V, v1hi and v2hi 1.403 V with equal inputs, and 0.508 and 1.313 V for the mean with the inputs 0.6 V apart. The sweeps of those six flags were not run again at ss_hot and ff_cold.

The kickback part at tt (vc1 and vc2 held on 0.4 pF behind 10 MOhm) gives:

| vc1 = vc2 | charge in one evaluation | net charge a cycle | peak step | supply power |
|---|---|---|---|---|
| 0.4 V | +0.75 fC | -0.002 fC | 2.0 mV | 35.6 uW |
| 0.9 V | -1.34 fC | +0.003 fC | 4.5 mV | 33.1 uW |
| 1.4 V | -2.74 fC | +0.006 fC | 7.2 mV | 34.3 uW |

The committed cell without the fourth comparator gave -0.71 fC, 3.0 mV and 27.9 uW at 0.9 V in the same bench, so the extra comparator costs about 5 uW and doubles the kick at mid-range. The net charge a cycle stays below 0.01 fC, and the filter nodes of the loop are much larger than the bench's 0.4 pF.
