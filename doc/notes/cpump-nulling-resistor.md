# Pump: operating point of the nulling node

The closed loop at ff_cold (bench/loop.py, presets closed) stopped at its operating-point check
after the class-AB dummy buffer went in. Both pumps' compensation nodes sat at about ±1.3e9 V,
with dummy at −0.5 V in one pump and 2.9 V in the other. The same deck at tt and ss_hot found a
sane operating point, but ngspice first reported a singular matrix at ccz while gmin stepping.

ccz sits between the Miller capacitor and the nulling resistor, so its only DC path is that
resistor. The resistor was an xhigh_po unit of 3 um, and the kit's xhigh_po model scales its
body resistance by a factor that falls through zero at about 20 V across a short unit (the same
fault is described in the wincmp degeneration note). Past that point the resistor supplies power,
and the solver can settle there. vcb, behind the other 22 kohm unit, has the same single path.

Both 22 kohm units are now res_high_po_0p35 of 21 um (21.8, 25.4 and 18.8 kohm at tt, ss_hot and
ff_cold against 21.9, 25.2 and 18.6 kohm for the xhigh_po units). With them the ff_cold loop run
from the presets found its operating point inside the rails and locked: band 4, vc1 1.13 V,
vc2 1.15 V, 3.3 ps of static error, 398 s of CPU for 150 cycles. The loop deck keeps a 1 Tohm
shunt on every node (rshunt), which draws at most 2 pA.
