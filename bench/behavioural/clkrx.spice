.subckt clkrx clk_p clk_n ref vdd vss

* INPUT LOAD
cinp clk_p vss 10f
cinn clk_n vss 10f

* DIFFERENTIAL STAGE
* Inverting, so that the restoring inverter gives ref the polarity of clk_p.
bpu1 vdd amp i = (0.5 - 0.499*tanh(20*v(clk_p,clk_n)))*v(vdd,amp)*0.5m
bpd1 amp vss i = (0.5 + 0.499*tanh(20*v(clk_p,clk_n)))*v(amp,vss)*0.5m
camp amp vss 5f
bbias vdd vss i = 150u $ self-biased amplifier current

* RESTORING INVERTER
bpu2 vdd ref i = (0.5 - 0.499*tanh(40*(v(amp,vss) - 0.5*v(vdd,vss))))*v(vdd,ref)*1m
bpd2 ref vss i = (0.5 + 0.499*tanh(40*(v(amp,vss) - 0.5*v(vdd,vss))))*v(ref,vss)*1m
cref ref vss 5f

.ends clkrx
