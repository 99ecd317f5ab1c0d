# clkrx: duty spread under mismatch

Under 20 mismatch samples of bench/duty.py at tt, ref duty ranged from 48.9% to 51.0% (standard
deviation 0.60%), with amplifier devices of 2/6 um. A run of 20 receivers with independent mismatch at
tt gave 0.51%.

The two amplifiers have their own self-biased tails, so a mismatch between them moves the level at
which oa and ob cross, and the slow oa and ob edges turn that into time. Widening only the input
pairs to 4/12 um left the spread at 0.49%, which points at the tails. Widening inputs and tails
together to 4/12 um brought it to 0.34%.

We use 4/12 um for both. The receiver draws 445 uW at tt with its load, against 357 uW before. The
spread under the 20 samples of bench/duty.py is now 0.42% (49.4% to 50.8%).

These figures are for the two self-biased amplifiers. The present receiver has one pair with triode
tails (clkrx-slow-cold.md), so the mismatch between two amplifiers no longer applies.
