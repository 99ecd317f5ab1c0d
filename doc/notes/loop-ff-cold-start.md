# Closed loop: slow climb from low control voltage at ff_cold

The first full loop run at ff_cold (bench/loop.py, 150 cycles) picked band 5, whose one-period voltage is 0.80 V. Even at vc 0 V, that band is less than 200 ps short of the period, so the run started with vc1 = vc2 = 0 V and a 163 ps error. It did not lock. Over the last 32 cycles the error moved by 14.3 ps peak to peak and vc2 was still rising.

The record shows two faults:

- vc1 rose only 0.24 V in the first 60 ns against a constant 165 ps error. At that error the pump should move it about 40 mV a cycle. Near 0 V the pump's net charge is small. The sink leaves saturation there, and its matching loop is out of range, so the sink current it sets is not the source current.
- vc2 stayed below 0.12 V for 190 ns and then rose to 0.7 V within 60 ns, which threw loop one off again. The NMOS varactor has almost no gain below about 0.5 V, so the delay does not move while vc climbs there, and the pump's weakness is not corrected.

The loop bench now prefers a band in which the line can start 200 ps short of the period inside the table. At ff_cold that puts the start above the dead region, which is what the specification's start from preset codes and a phase error asks for.

The start-up sequence will climb from the preset level (vss) in every band, so the pump must deliver its charge down to 0 V. That item stays open on the pending list until the pump is mended and a loop run from 0 V shows it.
