# Midpoint inverter against transmission gate

pfd2 compares the rise of midb, which follows a falling edge of mid, with the rise of outm, which follows a rising edge of out. The first tapmatch used equal pairs of 0.42/0.84 um and 0.84/1.68 um inverters, a 0.42/0.84 um midpoint inverter and a 0.42/0.84 um gate. The line delay table at tt, taken over bands 0 to 4 and vc 0.5, 0.9 and 1.3 V, gave an inverter path minus gate path from -16.3 ps to +6.9 ps where the cell delay lies between 208 and 320 ps.

Two effects set this spread:

- The varactors load only the lower part of each node swing. A falling mid edge slows below about vc - 0.5 V, after its midpoint, while a rising out edge slows before its midpoint. The midpoint inverter sees the slow part and the gate path does not, so the inverter path grew by about 8 ps from vc 0.9 to 1.3 V at any inverter size tried.
- The first inverter of the outm pair sees the slow line edge through the gate, so the gate path grew faster with the band than the inverter path.

We gave the first inverter of every pair a low threshold (0.84/0.84 um), which cut the band dependence. The midpoint inverter has a high threshold (0.84/3.36 um), so that it switches on the upper, unloaded part of the falling edge, and a 1.6 x 1.6 um MIM load sets its delay equal to the gate path. At the lock points of the tuning bench, with vc between 0.5 and 1.3 V, the difference is -6.3 to +5.6 ps at tt, +3.8 ps at ss_hot and -3.0 to -2.3 ps at ff_cold for 500 MHz. At 400 and 600 MHz it reaches -9.4 ps and +8.3 ps at tt, just outside 8 ps.

## Corners and crossings with the lvt line

With the line of commit 5c4b93d (note on the lvt delay cell) and the tapmatch above, the difference at the 500 MHz lock point reached +8.3 ps at tt, +10.3 ps at ss_hot, +9.3 ps at ss_cold and -9.4 ps at ff_hot (tuning bench on the extracted line, delay table read as bench/crossings.py reads it). On the line before it, the crossings gave +11.5 ps at ff_rchigh and -9.3 ps at ff_hot. Two causes were found:

- The MIM load of the midpoint inverter moves with the capacitor corner alone, and the gate path has no MIM. With the same transistors, ss_hot (capacitors high) and ss_rclow (low) differed by 10.8 ps, and ff_rchigh sat 14 ps above ff_hot.
- At the ff corners the inverter path speeds up with temperature more than the gate path does. ff_cold and ff_hot differed by 16 ps with the 3.36 um PMOS, while ss_cold and ss_hot differed by 1 ps.

The midpoint inverter is now loaded by the gate of a 0.7 x 1.1 um nfet_01v8 instead of the MIM. Its inversion starts earlier when hot, which slows the inverter path where the gate path slows. The inverter's PMOS is 2.52 um, which cut the ff spread further with the larger gate load, and a 0.42 x 0.34 um nfet_01v8 gate on ca, the first node of the outm pair, brings the centre back near zero. The figures below are from a short deck outside the project: the driver and loads of sim/line.py, the extracted line of commit 5c4b93d and the tapmatch under test, the lock band of each corner's delay table and vc ±40 mV about its lock point, interpolated to a delay of one period.

| Variant | tt | ss_hot | ss_cold | ff_hot | ss_rclow | ff_rchigh | ff_cold |
|---|---|---|---|---|---|---|---|
| MIM 1.6 x 1.6 um, PMOS 3.36 um (before) | +7.4 | +10.0 | +11.1 | -11.8 | -0.8 | +14.3 | not run |
| nfet gate 1 x 0.92 um, PMOS 3.36 um | +5.0 | +0.3 | +0.9 | -9.3 | +1.2 | +6.4 | +6.5 |
| nfet gate 0.7 x 1.1 um, PMOS 2.52 um | +9.7 | not run | +7.0 | +1.1 | not run | not run | +11.4 |
| as above with the 0.42 x 0.34 um trim on ca (now) | +1.9 | -0.8 | -0.5 | -6.4 | +0.5 | +7.5 | +4.7 |

Each figure is the inverter path minus the gate path in ps. The deck's figures lie within about 2 ps of the delay-table figures of the tuning bench at the same corner. ff_rchigh is now the closest to the 8 ps budget, with 0.5 ps to spare.

The crossing run of bench/crossings.py (`python3 bench/crossings.py --block dcell --block tapmatch --block path`, commit of this tapmatch, extracted line of commit 5c4b93d) gives at 500 MHz -1.6 ps at ss_cold, -9.6 ps at ff_hot, +0.9 ps at ss_rclow and +6.8 ps at ff_rchigh. ff_hot is still 1.6 ps past the 8 ps budget, because the delay-table figure there lies 3.2 ps below the short deck's. The sign-off corners were run with the short deck only. The spread from ff_hot to ff_rchigh is about 16 ps, the whole budget, so a further trim cannot meet both ends. That needs a gate path that speeds up with heat as the inverter path does.
