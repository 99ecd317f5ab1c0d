# clkrx: duty error of a single-ended receiver

The first receiver was one Bazes amplifier followed by two inverters. On bench/clkrx.sp at tt it gave a
ref duty of 45.5% at 0.9 V input common mode and 34.7% at 1.2 V, against a limit of 49.5 to 50.5%.

The amplifier output rises and falls at different rates, and the rates trade places as the common mode
moves the work from the PMOS pair to the NMOS pair. The restoring inverter also switches at its own
threshold rather than at the amplifier's trip point. Both errors land directly in ref's high time.

We added a second amplifier with the inputs swapped. The outputs oa and ob then cross at exactly the
same point on both clock edges. Each drives a restoring inverter, and a cross-coupled pair as strong as
those inverters holds xa and xb complementary, so ref follows the crossing. With DC-coupled inputs this
gave 50.2%, 49.1% and 48.4% at 0.6, 0.9 and 1.2 V common mode (tt). The remaining error came from the
common mode, which is covered in clkrx-common-mode.md.
