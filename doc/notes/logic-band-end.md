# Band search ending with a node out of range

## What was seen

On a tt fit of the earlier NMOS-varactor delay cell, the logic bench case with a clock just above band 0 (939 MHz) neither locked nor raised out_of_band_high. In band 0 the model settled with vc1 at 0.04 V and vc2 at 1.80 V. The mean, 0.92 V, lay inside the window, so the first read ended the search normally and the band-0 rule, which acts on a mean past the short-delay edge, never fired. Lock stayed low because of the per-node flags, but nothing told the user why.

## Cause

The search reads only the mean. One node railed low and the other railed high give a mean near the centre.

## Fix

After the search, a node out of range for 16 consecutive samples without lock raises out_of_band_high in band 0 and out_of_band_low in band 7, and parks the sequencer. In the bands between lock simply stays low. On the fits of commit 020797c the same case (871 MHz there) shows the mean past the short-delay edge at the first read and is flagged by the band-0 rule at once. The bench now requires the flag at that read whenever the read shows the mean and a node low, so the 16-sample rule cannot hide a missing band-0 check.

## Tried and dropped

We also tried holding a read back, up to three times, while lksamp reported the line still moving towards the mean it read (early with the mean below the long-delay edge, late with it above the short-delay edge), to keep a slow climb from the preset from ending the search in band 0. lksamp compares phase modulo one period, so a line shorter than half a period reads late. On the linear fits at 250 MHz the search then waited at every band with vc railed high, and out_of_band_low came 15 cycles late. The change was reverted.
