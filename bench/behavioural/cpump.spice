.subckt cpump up dn pre ibias vc vdd vss

* REFERENCE DIODE
* Square law, 24 uA at 0.6 V, with a small linear term to keep the operating point solvable.
bdiode vdd ibias i = 24u*pow(max(v(vdd,ibias), 0)/0.6, 2) + 0.1u*v(vdd,ibias)

* PUMP CURRENT
* Held at 240 uA whenever the reference carries more than a few uA, so that a transistor
* bias with another reference value can be swapped in. A dead bias stops the pump.
bcurrent current 0 v = 240u*tanh(24/2*pow(max(v(vdd,ibias), 0)/0.6, 2))

* SWITCH STATES
cinup up vss 2f $ gate load
cindn dn vss 2f $ gate load
cinpre pre vss 2f $ gate load
bup upon 0 v = 0.5 + 0.5*tanh(40*(v(up,vss) - 0.5*v(vdd,vss)))
bdn dnon 0 v = 0.5 + 0.5*tanh(40*(v(dn,vss) - 0.5*v(vdd,vss)))
bpre preon 0 v = 0.5 + 0.5*tanh(40*(v(pre,vss) - 0.5*v(vdd,vss)))

* OUTPUT CURRENTS
* Each branch loses its current within about 0.1 V of its rail.
bsource vdd vc i = v(current)*v(upon)*(1 - exp(-max(v(vdd,vc), 0)/0.1))
bsink vc vss i = v(current)*v(dnon)*(1 - exp(-max(v(vc,vss), 0)/0.1))
bdummy vdd vss i = v(current)*(1 - v(upon)) $ steered into the dummy branch
bpreset vc vss i = v(preon)*v(vc,vss)*1m
rleak vc vss 1g $ off-state leakage

.ends cpump
