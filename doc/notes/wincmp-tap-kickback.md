# wincmp: tap kickback and chatter near the trip points

The first wincmp netlist had 1 um by 0.3 um input devices and 128 fF on each ladder tap. A static run at tt with vc1 = vc2 = 1.44 V showed the 1.4 V tap pulled from 1.406 V to 1.378 V at every evaluation. The tap recovers through the ladder in about 20 ns, which is longer than the 16 ns clk_div period, so each decision shifted the reference for the next one.

Two changes were made:
- Every input device was cut to 0.84 um by 0.15 um, with PMOS and NMOS inputs of equal gate area, so the opposite kicks of the two comparator types partly cancel on vc1 and vc2 near mid-range.
- Each tap carries about 0.5 pF of MIM capacitance.

The sweep at tt (vc1 = vc2 from 0.35 to 1.45 V, 3 mV a comparison) still showed v1hi and v2hi alternating between 0 and 1 from 1.31 V upward. That part was numerical. The sweep had been run with a 0.2 ns maximum step, and with a 20 ps maximum step the same inputs gave single clean trips. The bench now uses 20 ps and sweeps only the 0.2 V around each trip point to keep the run time down. The equal-input sweep at tt then gave 1.314 V for mhi and 1.417 V for v1hi and v2hi.
