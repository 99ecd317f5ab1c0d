# Midpoint inverter against transmission gate

pfd2 compares the rise of midb, which follows a falling edge of mid, with the rise of outm, which follows a rising edge of out. The first tapmatch used equal pairs of 0.42/0.84 um and 0.84/1.68 um inverters, a 0.42/0.84 um midpoint inverter and a 0.42/0.84 um gate. The line delay table at tt, taken over bands 0 to 4 and vc 0.5, 0.9 and 1.3 V, gave an inverter path minus gate path from -16.3 ps to +6.9 ps where the cell delay lies between 208 and 320 ps.

Two effects set this spread:

- The varactors load only the lower part of each node swing. A falling mid edge slows below about vc - 0.5 V, after its midpoint, while a rising out edge slows before its midpoint. The midpoint inverter sees the slow part and the gate path does not, so the inverter path grew by about 8 ps from vc 0.9 to 1.3 V at any inverter size tried.
- The first inverter of the outm pair sees the slow line edge through the gate, so the gate path grew faster with the band than the inverter path.

We gave the first inverter of every pair a low threshold (0.84/0.84 um), which cut the band dependence. The midpoint inverter has a high threshold (0.84/3.36 um), so that it switches on the upper, unloaded part of the falling edge, and a 1.6 x 1.6 um MIM load sets its delay equal to the gate path. At the lock points of the tuning bench, with vc between 0.5 and 1.3 V, the difference is -6.3 to +5.6 ps at tt, +3.8 ps at ss_hot and -3.0 to -2.3 ps at ff_cold for 500 MHz. At 400 and 600 MHz it reaches -9.4 ps and +8.3 ps at tt, just outside 8 ps.
