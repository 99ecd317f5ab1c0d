# Band search ends on two centred reads

## Failing case

With the pump's charge at zero error brought from about -3 fC to under 1 fC, the model fitted at tt
(make fits) settled band 2's 500 MHz lock point with the mean of vc1 and vc2 at 1.104 V, 4 mV over the
centring threshold of 1.100 V. The transistor loop in band 2 puts the mean at 1.130 V (loop bench, tt).
The logic bench around those fits failed 7 of 17 cases (lock_500, clock_stop, reset_while_locked,
mean_past_window and node_out_of_range), each with "band search left the mean inside the window, below
the centring threshold (band 2, mean 1.104 V, mcen 1)".

## Cause

The search read wincmp every six clk_div cycles and ended at the first read with the mean inside the
window and under the centring threshold. In band 2 that read came while the loop was still settling
from the step, with the mean a few mV under the threshold, and the mean then crept over it after the
search had ended.

## Fix

The search ends on the second centred read in a row (rtl/sirdll_sequencer.sv, `centred`). Any other
read clears it. A lock point just above the threshold now reads high on the second read and the band
steps up. The search takes six clk_div cycles more, so the worst case from reset to lock grows from 66
to 72 clk_div cycles, 1.44 us at 400 MHz against the 2 us row.

`signoff sim signoff/sirdll.toml logic` on the committed fits: 17 cases, 0 failures, the clock outside
every band flagged, no unknown output after reset. `signoff sim signoff/sirdll.toml flow`: setup slack
0.68 ns and hold slack 0.071 ns at the slow and fast corners with the 5% derate (1.052 and 0.149 ns
before), no route or antenna violation. The planted fault rng_polarity still applies to the changed file.
The cold start on transistors, which runs this controller through d_cosim, was not rerun.
