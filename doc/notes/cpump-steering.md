# Switch overlap in the pump

## What was seen

In the pfd bench at tt the pump's net charge against phase error was steeper near zero (0.38 fC/ps between -10 and +10 ps) than further out (0.26 fC/ps). At zero error the sink node (ns) swung between 0.36 and 0.70 V and the source node (ps) between 1.34 and 1.52 V every cycle.

## Cause

The two switches of each pair crossed near mid-supply, where both are partly off. The common node then ran away from vc during every transition, and the charge it returned depended on the pulse width.

## Fix

The last driver of every switch gate is skewed so that each pair makes before it breaks: fast fall and slow rise for the PMOS switch gates, fast rise and slow fall for the NMOS ones. The ps swing fell to 18 mV. With the dummy capacitor of the final cell the transfer at tt is 0.27 fC/ps between -10 and +10 ps, and a line fitted to each side from 0 to 100 ps has 0.24 fC/ps.
