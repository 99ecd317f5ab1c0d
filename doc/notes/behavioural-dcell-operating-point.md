# Behavioural dcell: singular matrix at the operating point

The first line deck of the behavioural loop check (tt) stopped with "singular matrix, check node xline1.n1" before the transient began.

The stage conductance came from helper nodes (delay, then drive = C/tau). At the initial guess every node is at 0 V, so the drive node was zero and each inverter output had no conductance to either rail. The sigmoid switch terms also reached exactly 0 and 1 in double precision, which left the off branch with no conductance once the helper was fixed.

We now compute the conductance inside each stage expression from vc and the band bits, with the delay floored at 20 ps, and the switch terms run from 0.001 to 0.999 instead of 0 to 1. The 0.1% leak moves a settled output by under 2 mV. The line deck then reached its operating point without gmin stepping.
