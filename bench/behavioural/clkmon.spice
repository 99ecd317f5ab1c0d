.subckt clkmon ref imon miss vdd vss

* DIODE AND MIRROR
bdiode vdd imon i = 5u*pow(max(v(vdd,imon), 0)/0.6, 2) + 0.1u*v(vdd,imon)
bmirror mirror 0 v = 5u*pow(max(v(vdd,imon), 0)/0.6, 2)

* EDGE PULSE
cinref ref vss 2f $ gate load
* A 50 ps copy of ref differs from ref for about 35 ps after each edge of either sense.
bpucopy vdd copy i = (0.5 + 0.499*tanh(40*(v(ref,vss) - 0.5*v(vdd,vss))))*v(vdd,copy)*0.1m
bpdcopy copy vss i = (0.5 - 0.499*tanh(40*(v(ref,vss) - 0.5*v(vdd,vss))))*v(copy,vss)*0.1m
ccopy copy vss 5f
bedge edge 0 v = 0.5 - 0.5*tanh(40*(v(ref,vss) - 0.5*v(vdd,vss)))*tanh(40*(v(copy,vss) - 0.5*v(vdd,vss)))

* RAMP
* 5 uA into 110 fF crosses mid-supply about 20 ns after the last edge, well inside 50 ns
* and far beyond the 1.25 ns between edges at 400 MHz.
bcharge vdd ramp i = v(mirror)*tanh(max(v(vdd,ramp), 0)/0.2)
breset ramp vss i = (v(edge) + 1e-6)*v(ramp,vss)*20m
cramp ramp vss 110f

* OUTPUT
bpumiss vdd miss i = (0.5 + 0.499*tanh(40*(v(ramp,vss) - 0.5*v(vdd,vss))))*v(vdd,miss)*0.5m
bpdmiss miss vss i = (0.5 - 0.499*tanh(40*(v(ramp,vss) - 0.5*v(vdd,vss))))*v(miss,vss)*0.5m
cmiss miss vss 2f

.ends clkmon
