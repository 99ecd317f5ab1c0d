# Dummy node ripple at low vc

## What was seen

With a 0.2 pF capacitor on the dummy node, the cpump bench gave a charge mismatch at vc 0.4 V of 6.95% for a 20 ps lone pulse and 8.37% for 40 ps at ff_cold, and 4.87% and 6.09% at tt. The DC currents at the same point matched within 0.8%.

## Cause

Every lone pulse leaves its charge on the dummy node until the buffer removes it. The node then moved by 15 to 50 mV within each cycle, and the common node of the next switching event started from that level. Doubling both buffer tails only brought ff_cold to 6.75%, so the ripple within a cycle, not the buffer's DC offset, set the error.

## Fix

The dummy capacitor is now 1.3 pF (25 x 25 um). The bench now gives at most 3.28% at tt and 3.99% at ff_cold for 20 ps, and 3.66% and 4.49% for 40 ps.
