# Band step at ss_hot

With varactors of W 2.35 um and MIM units of 1.54 x 1.54 um, the line delay table gave a band step of 0.57 of the fine range at tt and 0.66 at ss_hot (69 ps against 105 ps, band 0 to 1). The varactor swing grows less than the drive resistance at ss_hot, so the ratio rises there.

Shrinking the unit to 1.3 x 1.3 um brought ss_hot to 0.56 at its worst step (band 3 to 4). It also cut band 7 at vc 1.4 V to 456 ps at tt, which at the measured ff_cold ratio of about 0.69 gives 315 ps, within 1% of the 312.5 ps that 400 MHz needs.

We raised the varactor to W 2.8 um and set the unit to 1.39 x 1.39 um. The tuning bench now gives a worst step of 0.43 of the fine range at tt, 0.53 at ss_hot and 0.34 at ff_cold, with f_low at 350 MHz at ff_cold. The fine range at tt grew to about 95 ps a cell, so one half of the line has a gain near 400 ps/V around vc 0.9 V instead of the planned 300 ps/V.
