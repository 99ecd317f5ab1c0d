# Common-mode range of the pump amplifiers

The matching amplifier and the dummy buffer must work with inputs anywhere in vc 0.4 to 1.4 V. With the kit's PMOS threshold near 1 V and NMOS near 0.55 V this is hard at 1.71 V.

## First failure: diode loads

The first matching amplifier had an NMOS pair with PMOS diode loads at `w=1 l=1`. In the cpump bench at tt the down current fell to 90 uA at vc 1.4 V against 210 uA up (79% mismatch). The 1.1 V drop of the diode loads put the NMOS pair in triode for inputs above about 1.1 V, and the loop settled in a state with both input devices in triode. Wide loads in weak inversion (`w=8 l=0.5`) brought the mismatch at tt down to 0.8%.

## Second failure: NMOS pair output

At ss_hot the same bench still showed 9.5% at vc 1.4 V. The NMOS pair's tail sat at 0.72 V while its output, nbias, sits near 0.74 V, so the output device was in triode and rep settled 50 mV below vc. Moving the NMOS tail current elsewhere did not help. We replaced the NMOS pair by a second PMOS pair whose inputs are rep and vc shifted down by matched NMOS source followers. The worst mismatch over vc 0.4 to 1.4 V is now 0.84% at tt, 1.01% at ss_hot and 0.81% at ff_cold.

The dummy buffer keeps an NMOS and a PMOS pair. Both inputs of each pair (dummy and vcb) sit at vc, and the pairs now drive the gate of the buffer's output inverter, which swings from rail to rail, so the pairs stay saturated wherever they conduct.
