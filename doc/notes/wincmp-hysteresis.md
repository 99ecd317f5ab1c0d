# wincmp: hysteresis of the high-side comparators

With the set-reset latch gates driven straight from the StrongARM outputs, the rising sweeps of the wincmp bench put every NMOS-input trip above its tap (tt: mhi 1.323 V with equal inputs and 1.337 V with vc1 and vc2 0.6 V apart, v1hi and v2hi 1.417 V). Falling sweeps over the same range at tt gave 1.281 V, 1.291 V and 1.387 V. The centres were close to the ladder, so this was hysteresis of about 15 to 23 mV each way, and ss_hot and ff_cold showed the same. The PMOS-input comparators gave the same trips rising and falling at every corner.

Each StrongARM output drove a gate of the NAND latch, whose load on that output depended on the flag that the latch held, so the comparator leaned towards its previous decision.

Each NMOS-input stage now drives its latch through one inverter per output, so both outputs see a fixed load, and the latch is a NOR latch as in the low-side comparators. The equal-input sweeps then gave the same trip rising and falling at every corner: 1.302 V for mhi and 1.402 V for v1hi and v2hi at tt, 1.236 V and 1.332 V at ss_hot, and 1.368 V and 1.471 V at ff_cold.
