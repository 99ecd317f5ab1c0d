# Pump charge near vss and the climb from the preset

The start-up holds vc1 and vc2 at vss with the presets and then opens them, so each pump must raise its node from 0 V. Near vss the sink has almost no drain voltage, and the replica that sets its gate (nbias) cannot follow. The cell now keeps nbias and the dummy buffer near their working points there, and the pump bench measures the charge from 0 V.

## What was seen

The cpump bench with the earlier cell, a preset held for 20 ns and a steady 100 ps phase error after it opened, climbed at ff_cold to 0.07 V in four cycles and then stalled. Each of the next 18 cycles delivered 2 to 4% of the nominal charge (Ip · 100 ps), while nbias fell from 1.18 V to only 1.03 V in 46 ns. This is the slow climb that the first closed loop from 0 V showed at ff_cold.

## Cause

With vc at vss, the replica sink cannot reach rep = vc, so the matching amplifier drove nbias to its rail (1.08 V at tt, 0.94 V at ss_hot, 1.18 V at ff_cold against 0.77 V in normal work). When the preset opened, the sink was several times stronger than the source during the overlap of the two pulses, which cancelled the lone up pulse. The amplifier's 1.5 uA tail then needed more than 100 ns to bring nbias back.

The dummy buffer had the same trouble in a milder form. Near vss the source current cannot all be taken by the sink, so the buffer must sink the rest, and its drive node sat far from its working value when the preset opened.

## Fix

- xfloorrep and xfloorvc, two small NMOS followers gated by nbias, hold rep and the amplifier's vc input (vcf) at no less than about nbias − 0.7 V (0.10 to 0.15 V). Below that vc the replica is compared at the floor instead of at vc, so nbias stays at 0.81 to 0.85 V with vc at vss. The followers are off above vc 0.3 V.
- The dummy buffer follows vcb, which xfloorbuf holds at no less than 0.10 to 0.17 V in the same way. With vc at vss the dummy sits at that floor, where the sink takes the source current, and the buffer's drive node stays near its working value.
- Both floors make the pump push vc up when it is close to vss. With both inputs low it delivers 7.4 uA into vc at 0 V, 2.8 uA at 0.1 V and 0.4 uA at 0.2 V at tt (8.5, 4.2 and 1.1 uA at ss_hot). The preset switch holds vc at vss against this.

## Results

`bench/cpump.py` (schematic, forced vc, 24 cycles of steady pulse pairs with 150 ps lock width, the mean of the last 16 cycles). The gain columns are the charge less the zero-error charge, as a fraction of Ip · error with Ip the up current at vc 0.9 V.

| vc (V) | corner | charge at zero error (fC) | gain, −100 ps | gain, −20 ps | gain, +20 ps | gain, +100 ps | total, −100 ps | total, +100 ps |
|---|---|---|---|---|---|---|---|---|
| 0 | tt | 65.7 | −0.03 | −0.04 | 1.01 | 1.02 | −2.97 | 3.96 |
| 0 | ss_hot | 67.5 | 0.00 | 0.04 | 1.02 | 1.02 | −3.01 | 4.04 |
| 0 | ff_cold | 64.4 | −0.04 | −0.07 | 1.02 | 1.02 | −2.92 | 3.90 |
| 0.1 | tt | 19.0 | 0.70 | 0.70 | 0.99 | 1.00 | −0.15 | 1.85 |
| 0.1 | ss_hot | 28.5 | 0.60 | 0.65 | 1.01 | 1.01 | −0.67 | 2.28 |
| 0.1 | ff_cold | 12.9 | 0.77 | 0.77 | 0.99 | 0.99 | 0.19 | 1.56 |
| 0.2 | tt | 0.8 | 0.88 | 0.89 | 0.94 | 0.94 | 0.84 | 0.98 |
| 0.2 | ss_hot | 5.6 | 0.90 | 0.96 | 0.99 | 0.99 | 0.65 | 1.24 |
| 0.2 | ff_cold | −0.2 | 0.93 | 0.92 | 0.96 | 0.95 | 0.94 | 0.94 |
| 0.3 | tt | −1.3 | 0.92 | 0.91 | 0.93 | 0.92 | 0.98 | 0.86 |
| 0.3 | ss_hot | −0.5 | 0.91 | 0.97 | 0.94 | 0.94 | 0.93 | 0.92 |
| 0.3 | ff_cold | −1.1 | 0.98 | 0.96 | 0.99 | 0.98 | 1.03 | 0.92 |

The total columns are the whole charge as a fraction of Ip · error, so a negative entry has the wrong sign. From 0.2 V up every entry has the right sign and at least 0.65 of the nominal size. At 0.1 V the up direction keeps its full gain, the down direction 0.60 to 0.77 of it, and the charge at zero error (13 to 28 fC) outweighs a −100 ps error, so the node still rises. At 0 V only the up direction works, because the sink has no drain voltage, and any pulse pair raises vc by about 65 fC. Rising is the only way out of vss, so this does not hold the start-up back. Near 0.1 V, though, the pump lowers vc only for errors beyond about 120 ps (at tt, −100 ps still gives +3.4 fC and −200 ps gives −12 fC), so a loop cannot settle there.

The same bench with a 1.2 pF load on vc, a preset that opens at 20 ns and a steady +100 ps error gives the climb below. The share is the charge of one cycle as a fraction of Ip · 100 ps.

| corner | cycles to 0.1 V | least share, and vc where it occurs | share at 0.3 V | vc after 22 cycles (V) |
|---|---|---|---|---|
| tt | 2 | 0.41 at 0.19 to 0.20 V | 0.80 | 0.34 |
| ss_hot | 2 | 0.33 at 0.27 V | 0.39 | 0.33 |
| ff_cold | 3 | 0.51 at 0.15 V | 0.77 | 0.35 |

The earlier cell reached 0.08 V after 24 cycles at ff_cold. The dip after the first 0.15 V comes from the dummy loop, which needs 30 ns and more to settle once its drive node has moved (see the note on the pump charge after a vc move), and from nbias, which must still come down by 40 to 80 mV. An intermediate version of the cell with the dummy forced to vc by an ideal source (an edited copy in build/, not committed) kept at least 0.6 of the nominal charge over the whole climb at ff_cold, and 0.9 above 0.23 V.

## Charge table

`bench/cpump.py --table FILE` writes the steady charge per cycle for vc 0 to 1.5 V in 0.1 V steps and phase errors of 0, ±20, ±100, ±200, ±400 and ±800 ps (up and dn widths in the file, both 150 ps at zero error), at the corner of SIGNOFF_CORNER, or of SIGNOFF_HEADER when that is set. Each entry is the mean of cycles 9 to 24, and the spread column gives the range of those 16 cycles. The widths are the pump's own inputs; in the top level the pump's up and dn are crossed. A corner takes about 20 minutes (16 decks of 11 pumps, one ngspice process). At the three corners the table gives 85 to 102% of Ip · 800 ps at vc 0.9 V, the up direction being the weaker one.
