# lksamp: window edges skewed by the flop's setup time

The first lksamp netlist fed the late flop with inverted outr, so that flop sampled a falling data edge while the early flop sampled a rising one. The lksamp bench at tt (500 MHz, outr swept from -200 to +200 ps) put the early edge at -11 ps and the late edge at +156 ps.

The TSPC flop's first stage charges its internal node through two series PMOS when data falls, but discharges it through one NMOS that has no clock device when data rises. Its setup time is therefore about +95 ps for falling data and about -75 ps for rising data, and the two window edges moved by different amounts.

Every flop in the cell now samples a rising data edge for the event it detects (outr rising for early and late, refr falling through one extra inverter for rng), and the inversion moved to the output side. The same bench then gave -69 ps and +61 ps at tt, and the remaining delays were trimmed against it.
